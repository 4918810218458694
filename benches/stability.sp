Hawtrak stability: hold-phase loops with 1 pF a side
.include benches/hold_ac.inc
.control
.include benches/hold_levels.inc
* operating point against the transient
op
let op_error = max(max(abs(v(yp) - {$tplot}.outp_level), abs(v(yn) - {$tplot}.outn_level)), max(abs(v(tp) - {$tplot}.tp_level), abs(v(tn) - {$tplot}.tn_level)))
let op_error_mv = 1000*op_error
let tail_margin_mv = 1000*(@m.xb_ota.xm0.msky130_fd_pr__nfet_01v8[vds] - @m.xb_ota.xm0.msky130_fd_pr__nfet_01v8[vdsat])
echo "op_error_mv = $&op_error_mv"
echo "tail_margin_mv = $&tail_margin_mv"

* trim reference node against VCM, which holds only while the reference loop has gain
let ref_error_mv = 1000*abs(v(rtr) - v(vcmr))
echo "ref_error_mv = $&ref_error_mv"

* differential loop: voltage then current injection
alterparam va_p = 1
alterparam va_n = -1
reset
ac dec 20 1k 10G
let tv = -(v(jp) - v(jn))/(v(yp) - v(yn))
set vplot = $curplot
alterparam va_p = 0
alterparam va_n = 0
alterparam ia_p = 1
alterparam ia_n = -1
reset
ac dec 20 1k 10G
let ti = -(i(vmxp) - i(vmxn))/(i(vinjp) - i(vinjn))
let tdm = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac fu_dm when tdm_db=0 fall=1
meas ac ph_dm find tdm_ph at=fu_dm
let pm_dm_deg = 180 + ph_dm
let loop_gain_db = tdm_db[0]
let loop_sign = real(tdm[0])/abs(real(tdm[0]))
let fu_dm_mhz = fu_dm/1e6
echo "differential loop: unity gain at $&fu_dm_mhz MHz"
echo "loop_gain_db = $&loop_gain_db"
echo "loop_sign = $&loop_sign"
echo "pm_dm_deg = $&pm_dm_deg"

* common-mode loop through the CMFB
alterparam va_p = 1
alterparam va_n = 1
alterparam ia_p = 0
alterparam ia_n = 0
reset
ac dec 20 1k 10G
let tv = -(v(jp) + v(jn))/(v(yp) + v(yn))
set vplot = $curplot
alterparam va_p = 0
alterparam va_n = 0
alterparam ia_p = 1
alterparam ia_n = 1
reset
ac dec 20 1k 10G
let ti = -(i(vmxp) + i(vmxn))/(i(vinjp) + i(vinjn))
let tcm = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac fu_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph at=fu_cm
let pm_cm_deg = 180 + ph_cm
let fu_cm_mhz = fu_cm/1e6
let cm_gain_db = tcm_db[0]
echo "common-mode loop: unity gain at $&fu_cm_mhz MHz, $&cm_gain_db dB at 1 kHz"
echo "pm_cm_deg = $&pm_cm_deg"

* stage 1 common-mode loop through the tail sense halves
alterparam vs_1 = 1
alterparam ia_p = 0
alterparam ia_n = 0
reset
ac dec 20 1k 10G
let rsense = @r.xb_ota.rsa[resistance]
echo "sense gate line $&rsense ohm"
let ts1v = -(v(xb_ota.sa) + v(xb_ota.sb) - 2*rsense)/(v(xb_ota.sa) + v(xb_ota.sb))
set vplot = $curplot
alterparam vs_1 = 0
alterparam is_1 = 1
reset
ac dec 20 1k 10G
let iy = (v(xb_ota.x1a) - v(xb_ota.sa) + v(xb_ota.x1b) - v(xb_ota.sb))/{$vplot}.rsense
let ts1i = -iy/(iy + 2)
let ts1 = ({$vplot}.ts1v*ts1i - 1)/({$vplot}.ts1v + ts1i + 2)
let ts1_db = db(ts1)
let ts1_ph = 180/pi*cph(ts1)
meas ac fu_s1cm when ts1_db=0 fall=1
meas ac ph_s1cm find ts1_ph at=fu_s1cm
let pm_s1cm_deg = 180 + ph_s1cm
let fu_s1cm_mhz = fu_s1cm/1e6
let s1cm_gain_db = ts1_db[0]
echo "stage 1 common-mode loop: unity gain at $&fu_s1cm_mhz MHz, $&s1cm_gain_db dB at 1 kHz"
echo "pm_s1cm_deg = $&pm_s1cm_deg"

* reference loop margin from its closed-loop peaking, taken as a two-pole loop
let href = mag(v(rtr))/mag(v(vcmr))
let peak = vecmax(href)/href[0]
if peak > 1.0001
  let zeta = sqrt((1 - sqrt(1 - 1/(peak*peak)))/2)
else
  let zeta = 0.7071
end
let pm_ref_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
let peak_db = db(peak)
echo "reference loop: closed-loop peaking $&peak_db dB"
echo "pm_ref_deg = $&pm_ref_deg"
.endc
.end
