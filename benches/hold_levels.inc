* Hawtrak hold-phase levels from the transient, handed to the AC circuit
set num_threads=1

* hold-phase levels from the macro at the end of a hold
op
let vbcm0 = v(xdut.vbcm)
alterparam cmcic = $&vbcm0
reset
save v(outp) v(outn) v(xdut.topp) v(xdut.topn) v(xdut.cmc) v(xdut.xswitches.gfp) v(xdut.vbcm) v(vcm)
tran 20p $&twarm
let ts = twarm - 1.0n
meas tran vcm_level find v(vcm) at=$&ts
meas tran tp_level find v(xdut.topp) at=$&ts
meas tran tn_level find v(xdut.topn) at=$&ts
meas tran cmc_level find v(xdut.cmc) at=$&ts
meas tran outp_level find v(outp) at=$&ts
meas tran outn_level find v(outn) at=$&ts
meas tran gate_level find v(xdut.xswitches.gfp) at=$&ts
meas tran vbcm_level find v(xdut.vbcm) at=$&ts
let shift_level = cmc_level - vbcm_level - (outp_level + outn_level)/2 + vcm_level
let boost_level = gate_level - outp_level
set tplot = $curplot
echo "transient hold levels: top plates $&tp_level $&tn_level, cmc $&cmc_level, outputs $&outp_level $&outn_level, flip drive $&boost_level"
let out_dm_level = outp_level - outn_level
alterparam tp_dc = $&tp_level
alterparam tn_dc = $&tn_level
alterparam out_dm = $&out_dm_level
alterparam dclaw = 1
alterparam hon = 1
alterparam cmc_shift = $&shift_level
alterparam boost = $&boost_level
reset

