* Hawtrak hold-phase AC circuit and its transient reference
.include spice/hawtrak.spice
.include benches/clocks.inc
.include benches/load.inc
.include benches/ready.inc
.param fclk=20e6
.param tclk=0
.param nwarm=6
.param cmcic=0.5
.param tp_dc=1.0 tn_dc=1.0 out_dm=0 cmc_shift=0 boost=1.5 dclaw=0
.param va_p=0 va_n=0 ia_p=0 ia_n=0
.param vs_1=0 is_1=0
* hon = 0 leaves the hold-phase circuit unpowered through the transient reference;
* the levels hand-over sets it to 1. Powered, that circuit has its switches frozen
* in their hold state with floating boost nodes, and at ff_cold the transient
* stopped at t = 0 on its VBCM node, which voided the whole run.
.param hon=0
* Unpowered, some of its nodes float; 1 Tohm to ground from every node defines them.
.option rshunt=1e12

* transient reference: the macro itself, zero input, for the hold-phase levels;
* dclaw stays 0 through the transient so the DC paths below hold fixed levels
* The macro is unpowered once the levels are taken (hon = 1), so the hold-phase
* operating point and the AC and noise runs carry only the hold-phase circuit.
VDD vdd 0 {(1-hon)*vdd}
VCM vcm 0 {(1-hon)*vcm}
RIP vcm inp 500
RIN vcm inn 500
.ic v(xdut.cmc)={cmcic} v(outp)={vcm} v(outn)={vcm}

* hold-phase loop, built from the leaf blocks with every switch in its hold state,
* on its own supply and common mode so that it can be left unpowered
VDDH vddh 0 {hon*vdd}
VCMH vcmh 0 {hon*vcm}
XB_BIAS vbn vbp vbcn vbcp vbt vtp 0 vddh vddh 0 hawtrak_bias
XB_TRIM 0 0 0 0 vddh vcmh vbt trp trn rtb vddh vddh 0 hawtrak_trimdac
XB_OTA tn tp ox_p ox_n cmc trp trn vbn vbp vbcn vbcp vbcm 0 0 vddh vddh vddh 0 hawtrak_ota
XB_CMFB yp yn vcmh vbcm cmc 0 vddh vddh 0 vddh 0 hawtrak_cmfb
XB_SAMP vcmh vcmh bp bn tp tn vddh vddh 0 hawtrak_sampler

* flip switches: the bootstrap's main device with its held gate drive
XFLP yp gfp bp yp sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFLN yn gfn bn yn sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
EGFP gfp yp vol='boost'
EGFN gfn yn vol='boost'
XCBP yp vcmh sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCBN yn vcmh sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* DC paths to the transient levels, open above 1 kHz and noiseless
* The input switches' boosted gates have no DC path in hold, and a floating
* gate turns the switch half on in the operating point; they are discharged there.
RGP xb_samp.gp 0 10Meg noisy=0
RGN xb_samp.gn 0 10Meg noisy=0
* The macro's levels at the end of a hold, set by hold_levels.inc, are the starting
* point of the hold-phase operating point. Without them, gmin and source stepping both
* failed at ss_cold; with only the bias lines seeded it still failed, and with only the
* input bootstraps seeded it landed 272 mV from the transient's. Both trim DACs take the
* macro's reference loop levels, and the top plates their
* transient levels tp_dc and tn_dc.
.param ns_vbn=0 ns_vbp=0 ns_vbcn=0 ns_vbcp=0 ns_vtp=0 ns_vbt=0 ns_su=0 ns_sup=0 ns_rs=0 ns_x1a=0 ns_x1b=0 ns_tail=0 ns_r=0 ns_pa=0 ns_pb=0 ns_trp=0 ns_trn=0 ns_vbcm=0 ns_cmc=0 ns_gr=0 ns_at=0 ns_da=0 ns_rt=0
.nodeset v(vbn)={ns_vbn} v(vbp)={ns_vbp} v(vbcn)={ns_vbcn} v(vbcp)={ns_vbcp}
+ v(vtp)={ns_vtp} v(vbt)={ns_vbt} v(xb_bias.su)={ns_su} v(xb_bias.sup)={ns_sup}
+ v(xb_bias.rs)={ns_rs} v(xb_ota.x1a)={ns_x1a} v(xb_ota.x1b)={ns_x1b} v(xb_ota.tail)={ns_tail}
+ v(xb_ota.r)={ns_r} v(xb_ota.pa)={ns_pa} v(xb_ota.pb)={ns_pb} v(trp)={ns_trp}
+ v(trn)={ns_trn} v(vbcm)={ns_vbcm} v(cmc)={ns_cmc} v(xb_trim.gr)={ns_gr}
+ v(xr_trim.gr)={ns_gr} v(xb_trim.at)={ns_at} v(xr_trim.at)={ns_at} v(xb_trim.da)={ns_da}
+ v(xr_trim.da)={ns_da} v(rtb)={ns_rt} v(rtr)={ns_rt} v(tp)={hon*tp_dc}
+ v(tn)={hon*tn_dc}
LTP tp tpdc 1G
LTN tn tndc 1G
LCMC cmc cmcdc 1G
* The top plates keep their hold-phase charge, so at DC their difference follows
* the bottom plates' difference; this closes the differential loop at DC, and the
* common mode stays at the transient level.
ETPDC tpdc 0 vol='hon*tp_dc + dclaw*(v(bp) - v(bn) - out_dm)/2'
ETNDC tndc 0 vol='hon*tn_dc - dclaw*(v(bp) - v(bn) - out_dm)/2'
* CMC follows the switched-capacitor law at DC: its charge fixes CMC - VBCM
* against the output common mode less VCM, with the offset the transient shows
ECMCDC cmcdc 0 vol='hon*v(vbcm) + dclaw*((v(yp) + v(yn))/2 - v(vcmh)) + cmc_shift'

* trim reference loop on its own: VCM to RT is its closed-loop response
XR_TRIM 0 0 0 0 vddh vcmr vbt trpr trpr rtr vddh vddh 0 hawtrak_trimdac
VCMR vcmr 0 DC {hon*vcm} AC 1
VTRPR trpr 0 {hon*0.5}

* loop-break probes between each OTA output and its load (double injection)
VMXP ox_p jp 0
VMXN ox_n jn 0
VINJP jp yp 0 AC {va_p}
VINJN jn yn 0 AC {va_n}
IINJP 0 jp AC {ia_p}
IINJN 0 jn AC {ia_n}

* stage 1 common-mode probe across the sense-half gate lines RSA and RSB: a
* current across each line is the Norton form of a series voltage
ISVA xb_ota.x1a xb_ota.sa AC {vs_1}
ISVB xb_ota.x1b xb_ota.sb AC {vs_1}
ISIA 0 xb_ota.sa AC {is_1}
ISIB 0 xb_ota.sb AC {is_1}

.csparam twarm={nwarm*per}
.csparam per={per}
.tran 20p {nwarm*per}
