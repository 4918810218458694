Hawtrak noise: hold-phase OTA noise plus sampled kT/C
.include benches/hold_ac.inc
.options sparse

* drawn Cs at this corner: the current through one unit pair's bottom plate
XCS_MEAS cstop csbot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
VCSTOP cstop 0 DC 0 AC 1
VCSBOT csbot 0 0
BTEMP tempc 0 V = temper

.control
.include benches/hold_levels.inc

* feedback factor and drawn Cs at 1 MHz, differential drive at the loop break
alterparam va_p = 1
alterparam va_n = -1
reset
ac lin 1 1Meg 1Meg
let beta = real((v(tp) - v(tn))/(v(bp) - v(bn)))
let cs = 10*abs(imag(i(vcsbot)))/(2*pi*1e6)
let cs_pf = 1e12*cs
echo "feedback factor $&beta, Cs $&cs_pf pF"
set acplot = $curplot

* closed-loop output noise from 1 kHz to 1 GHz
alterparam va_p = 0
alterparam va_n = 0
reset
op
let temp_c = v(tempc)
set opplot = $curplot
noise v(yp,yn) vcmr dec 20 1k 1G
setplot
let vn2 = onoise_total^2
let temp_c = {$opplot}.temp_c
let ktc = 2*1.380649e-23*(temp_c + 273.15)/({$acplot}.beta*{$acplot}.cs)
let snr_db = 10*log10(0.125/(vn2 + ktc))
let vn_ota_uv = 1e6*sqrt(vn2)
let ktc_uv = 1e6*sqrt(ktc)
echo "at $&temp_c C: OTA output noise $&vn2 V^2, sampled kT/C $&ktc V^2"
echo "vn_ota_uv = $&vn_ota_uv"
echo "ktc_uv = $&ktc_uv"
echo "snr_db = $&snr_db"
.endc
.end
