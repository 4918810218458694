* Hawtrak hold-phase levels from the transient, handed to the AC circuit
set num_threads=1

* hold-phase levels from the macro at the end of a hold
op
let vbcm0 = v(xdut.vbcm)
alterparam cmcic = $&vbcm0
reset
save v(outp) v(outn) v(xdut.topp) v(xdut.topn) v(xdut.cmc) v(xdut.xswitches.gfp) v(xdut.vbcm) v(vcm)
* the macro nodes that seed the hold-phase operating point
save v(xdut.cmc) v(xdut.rt) v(xdut.topn) v(xdut.topp) v(xdut.trn) v(xdut.trp) v(xdut.vbcm) v(xdut.vbcn) v(xdut.vbcp) v(xdut.vbn) v(xdut.vbp) v(xdut.vbt) v(xdut.vtp) v(xdut.xbias.rs) v(xdut.xbias.su) v(xdut.xbias.sup) v(xdut.xota.pa) v(xdut.xota.pb) v(xdut.xota.r) v(xdut.xota.tail) v(xdut.xota.x1a) v(xdut.xota.x1b) v(xdut.xtrimdac.at) v(xdut.xtrimdac.da) v(xdut.xtrimdac.gr)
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
* the macro's levels at the end of the hold, as starting points for the hold-phase
* operating point: ns<k> goes to the k-th node of the .nodeset in hold_ac.inc
meas tran nslevel0 find v(xdut.vbn) at=$&ts
alterparam ns0 = $&nslevel0
meas tran nslevel1 find v(xdut.vbp) at=$&ts
alterparam ns1 = $&nslevel1
meas tran nslevel2 find v(xdut.vbcn) at=$&ts
alterparam ns2 = $&nslevel2
meas tran nslevel3 find v(xdut.vbcp) at=$&ts
alterparam ns3 = $&nslevel3
meas tran nslevel4 find v(xdut.vtp) at=$&ts
alterparam ns4 = $&nslevel4
meas tran nslevel5 find v(xdut.vbt) at=$&ts
alterparam ns5 = $&nslevel5
meas tran nslevel6 find v(xdut.xbias.su) at=$&ts
alterparam ns6 = $&nslevel6
meas tran nslevel7 find v(xdut.xbias.sup) at=$&ts
alterparam ns7 = $&nslevel7
meas tran nslevel8 find v(xdut.xbias.rs) at=$&ts
alterparam ns8 = $&nslevel8
meas tran nslevel9 find v(xdut.xota.x1a) at=$&ts
alterparam ns9 = $&nslevel9
meas tran nslevel10 find v(xdut.xota.x1b) at=$&ts
alterparam ns10 = $&nslevel10
meas tran nslevel11 find v(xdut.xota.tail) at=$&ts
alterparam ns11 = $&nslevel11
meas tran nslevel12 find v(xdut.xota.r) at=$&ts
alterparam ns12 = $&nslevel12
meas tran nslevel13 find v(xdut.xota.pa) at=$&ts
alterparam ns13 = $&nslevel13
meas tran nslevel14 find v(xdut.xota.pb) at=$&ts
alterparam ns14 = $&nslevel14
meas tran nslevel15 find v(xdut.trp) at=$&ts
alterparam ns15 = $&nslevel15
meas tran nslevel16 find v(xdut.trn) at=$&ts
alterparam ns16 = $&nslevel16
meas tran nslevel17 find v(xdut.vbcm) at=$&ts
alterparam ns17 = $&nslevel17
meas tran nslevel18 find v(xdut.cmc) at=$&ts
alterparam ns18 = $&nslevel18
meas tran nslevel19 find v(xdut.xtrimdac.gr) at=$&ts
alterparam ns19 = $&nslevel19
meas tran nslevel20 find v(xdut.xtrimdac.at) at=$&ts
alterparam ns20 = $&nslevel20
meas tran nslevel21 find v(xdut.xtrimdac.da) at=$&ts
alterparam ns21 = $&nslevel21
meas tran nslevel22 find v(xdut.rt) at=$&ts
alterparam ns22 = $&nslevel22
meas tran nslevel23 find v(xdut.xtrimdac.gr) at=$&ts
alterparam ns23 = $&nslevel23
meas tran nslevel24 find v(xdut.xtrimdac.at) at=$&ts
alterparam ns24 = $&nslevel24
meas tran nslevel25 find v(xdut.xtrimdac.da) at=$&ts
alterparam ns25 = $&nslevel25
meas tran nslevel26 find v(xdut.rt) at=$&ts
alterparam ns26 = $&nslevel26
meas tran nslevel27 find v(xdut.topp) at=$&ts
alterparam ns27 = $&nslevel27
meas tran nslevel28 find v(xdut.topn) at=$&ts
alterparam ns28 = $&nslevel28
alterparam cmc_shift = $&shift_level
alterparam boost = $&boost_level
reset

