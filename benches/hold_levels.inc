* Hawtrak hold-phase levels from the transient, handed to the AC circuit
set num_threads=1

* hold-phase levels from the macro at the end of a hold
op
let vbcm0 = v(xdut.vbcm)
alterparam cmcic = $&vbcm0
reset
save v(outp) v(outn) v(xdut.topp) v(xdut.topn) v(xdut.cmc) v(xdut.xswitches.gfp) v(xdut.vbcm) v(vcm)
* the macro nodes that seed the hold-phase operating point
save v(xdut.vbn) v(xdut.vbp) v(xdut.vbcn) v(xdut.vbcp) v(xdut.vtp) v(xdut.vbt) v(xdut.xbias.su) v(xdut.xbias.sup) v(xdut.xbias.rs) v(xdut.xota.x1a) v(xdut.xota.x1b) v(xdut.xota.tail) v(xdut.xota.r) v(xdut.xota.pa) v(xdut.xota.pb) v(xdut.trp) v(xdut.trn) v(xdut.xtrimdac.gr) v(xdut.xtrimdac.at) v(xdut.xtrimdac.da) v(xdut.rt)
tran 1n $&twarm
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
* the macro's levels at the end of the hold, as starting points for the hold-phase
* operating point (the .nodeset in hold_ac.inc)
meas tran level_vbn find v(xdut.vbn) at=$&ts
alterparam ns_vbn = $&level_vbn
meas tran level_vbp find v(xdut.vbp) at=$&ts
alterparam ns_vbp = $&level_vbp
meas tran level_vbcn find v(xdut.vbcn) at=$&ts
alterparam ns_vbcn = $&level_vbcn
meas tran level_vbcp find v(xdut.vbcp) at=$&ts
alterparam ns_vbcp = $&level_vbcp
meas tran level_vtp find v(xdut.vtp) at=$&ts
alterparam ns_vtp = $&level_vtp
meas tran level_vbt find v(xdut.vbt) at=$&ts
alterparam ns_vbt = $&level_vbt
meas tran level_su find v(xdut.xbias.su) at=$&ts
alterparam ns_su = $&level_su
meas tran level_sup find v(xdut.xbias.sup) at=$&ts
alterparam ns_sup = $&level_sup
meas tran level_rs find v(xdut.xbias.rs) at=$&ts
alterparam ns_rs = $&level_rs
meas tran level_x1a find v(xdut.xota.x1a) at=$&ts
alterparam ns_x1a = $&level_x1a
meas tran level_x1b find v(xdut.xota.x1b) at=$&ts
alterparam ns_x1b = $&level_x1b
meas tran level_tail find v(xdut.xota.tail) at=$&ts
alterparam ns_tail = $&level_tail
meas tran level_r find v(xdut.xota.r) at=$&ts
alterparam ns_r = $&level_r
meas tran level_pa find v(xdut.xota.pa) at=$&ts
alterparam ns_pa = $&level_pa
meas tran level_pb find v(xdut.xota.pb) at=$&ts
alterparam ns_pb = $&level_pb
meas tran level_trp find v(xdut.trp) at=$&ts
alterparam ns_trp = $&level_trp
meas tran level_trn find v(xdut.trn) at=$&ts
alterparam ns_trn = $&level_trn
alterparam ns_vbcm = $&vbcm_level
alterparam ns_cmc = $&cmc_level
meas tran level_gr find v(xdut.xtrimdac.gr) at=$&ts
alterparam ns_gr = $&level_gr
meas tran level_at find v(xdut.xtrimdac.at) at=$&ts
alterparam ns_at = $&level_at
meas tran level_da find v(xdut.xtrimdac.da) at=$&ts
alterparam ns_da = $&level_da
meas tran level_rt find v(xdut.rt) at=$&ts
alterparam ns_rt = $&level_rt
alterparam cmc_shift = $&shift_level
alterparam boost = $&boost_level
reset

