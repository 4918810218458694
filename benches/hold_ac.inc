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
* input bootstraps seeded it landed 272 mV from the transient's. In order: bias lines,
* start-up nodes, OTA, trim DACs, top plates.
.param ns0=0 ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0 ns12=0 ns13=0 ns14=0 ns15=0 ns16=0 ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0 ns23=0 ns24=0 ns25=0 ns26=0 ns27=0 ns28=0
.nodeset v(vbn)={ns0}
+ v(vbp)={ns1}
+ v(vbcn)={ns2}
+ v(vbcp)={ns3}
+ v(vtp)={ns4}
+ v(vbt)={ns5}
+ v(xb_bias.su)={ns6}
+ v(xb_bias.sup)={ns7}
+ v(xb_bias.rs)={ns8}
+ v(xb_ota.x1a)={ns9}
+ v(xb_ota.x1b)={ns10}
+ v(xb_ota.tail)={ns11}
+ v(xb_ota.r)={ns12}
+ v(xb_ota.pa)={ns13}
+ v(xb_ota.pb)={ns14}
+ v(trp)={ns15}
+ v(trn)={ns16}
+ v(vbcm)={ns17}
+ v(cmc)={ns18}
+ v(xb_trim.gr)={ns19}
+ v(xb_trim.at)={ns20}
+ v(xb_trim.da)={ns21}
+ v(rtb)={ns22}
+ v(xr_trim.gr)={ns23}
+ v(xr_trim.at)={ns24}
+ v(xr_trim.da)={ns25}
+ v(rtr)={ns26}
+ v(tp)={ns27}
+ v(tn)={ns28}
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
