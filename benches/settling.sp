Hawtrak settling: 1 V differential step at the end of hold
.include spice/hawtrak.spice
.include benches/clocks.inc
.include benches/load.inc
.include benches/ready.inc
.param fclk=20e6
.param tclk=0
.param nwarm=4
.param t0={tclk+nwarm/fclk}
.param cmcic=0.5

VDD vdd 0 {vdd}
VCM vcm 0 {vcm}

* zero for the warm-up, then -0.5 V, +0.5 V, -0.5 V differential
VIP inps 0 PWL(0 {vcm}
+ {t0} {vcm} {t0+1n} {vcm-0.25}
+ {t0+per} {vcm-0.25} {t0+per+1n} {vcm+0.25}
+ {t0+2*per} {vcm+0.25} {t0+2*per+1n} {vcm-0.25})
EIN inns 0 vol='2*v(vcm)-v(inps)'
RIP inps inp 500
RIN inns inn 500

* CMFB capacitors preset to their refreshed level
.ic v(xdut.cmc)={cmcic} v(outp)={vcm} v(outn)={vcm}

.csparam t0={t0}
.csparam per={per}
.tran 100p {t0+3*per}
.control
set num_threads=1
op
let vbcm = v(xdut.vbcm)
alterparam cmcic = $&vbcm
reset
save v(outp) v(outn)
let tstop = t0 + 3*per
tran 100p $&tstop
let outd = v(outp) - v(outn)

* keep the step response for the datasheet
wrdata settling_wave.txt outd

* offset from the last zero-input sample, then each step
let ts = t0 - 1.0n
meas tran offset find outd at=$&ts
let ts = t0 + per - 1.0n
meas tran down1 find outd at=$&ts
let ts = t0 + 2*per - 1.0n
meas tran up find outd at=$&ts
let ts = t0 + 3*per - 1.0n
meas tran down2 find outd at=$&ts
let e1 = abs(down1 - offset + 0.5)
let e2 = abs(up - offset - 0.5)
let e3 = abs(down2 - offset + 0.5)
let error_pct = 100*max(max(e1, e2), e3)
let offset_mv = 1000*offset
echo "step samples $&down1 $&up $&down2"
echo "offset_mv = $&offset_mv"
echo "error_pct = $&error_pct"
.endc
.end
