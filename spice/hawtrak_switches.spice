* Hawtrak clock buffers and mid-rail switches
.include hawtrak_bootstrap.spice

.subckt hawtrak_clkinv A Y VDD VSS wn=1
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58}
.ends hawtrak_clkinv

.subckt hawtrak_switches P1S P1R P1E P2 CK CKB Q1 Q1B Q2 Q2B BOTP BOTN TOPP TOPN OUTP OUTN VTP VDD VSS

* P1S to the input bootstraps
XI1 P1S P1D VDD VSS hawtrak_clkinv wn=1
XI2 P1D CK VDD VSS hawtrak_clkinv wn=2
XI3 CK CKB VDD VSS hawtrak_clkinv wn=4

* P1R to the CMFB refresh and the output and stage 1 resets
XI4 P1R P1F VDD VSS hawtrak_clkinv wn=1
XI5 P1F Q1 VDD VSS hawtrak_clkinv wn=2
XI6 Q1 Q1B VDD VSS hawtrak_clkinv wn=1

* P1E to the top-plate switches; its edge is the sampling instant
XI7 P1E P1ED VDD VSS hawtrak_clkinv wn=2
XI8 P1ED E VDD VSS hawtrak_clkinv wn=8

* P2 to the flip bootstraps and the CMFB
XI9 P2 P2D VDD VSS hawtrak_clkinv wn=1
XI10 P2D Q2 VDD VSS hawtrak_clkinv wn=2
XI11 Q2 Q2B VDD VSS hawtrak_clkinv wn=4

* top plates to VTP, lvt in the switched p-well TW
* Only 0.6 V of gate drive is left at ss_hot, so the switches are wide: at 10 um
* the track time constant left 0.7% of a full-scale step on the plates.
XMTP TOPP E VTP TW sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMTN TOPN E VTP TW sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* top-plate p-well at VTP only in track and at VSS otherwise, so the flip at each
* hold start cannot forward-bias a top plate against it
* The pull-down needs both P1ED and EB high, so it never overlaps XMWV and shorts VTP.
XI12 E EB VDD VSS hawtrak_clkinv wn=1
XCEB EB VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMWV TW E VTP TW sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWS TW EB WS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWT WS P1ED VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* flip switches, bootstrapped from the output side (no plain device passes 1.15 V at ss_cold)
* The boost capacitor is 11 um so that CT stays near VDD with the output near VSS, and the
* ballast 10 um so that CB falls no faster than H can follow with the output near VDD.
XFLIPP OUTP BOTP Q2B GFP HFP CTFP CBFP VDD VSS hawtrak_bootstrap wmain=8 wbranch=2 cside=11.0 kside=6.5 bside=10.0
XFLIPN OUTN BOTN Q2B GFN HFN CTFN CBFN VDD VSS hawtrak_bootstrap wmain=8 wbranch=2 cside=11.0 kside=6.5 bside=10.0

* output reset in track, lvt transmission gate
XMRN OUTP Q1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRP OUTP Q1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* inverter loads, so that the Miller kick from each input edge stays inside the rails
XCP1D P1D VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP1ED P1ED VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCP1F P1F VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCQ1 Q1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCQ1B Q1B VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP2D P2D VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCQ2 Q2 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends hawtrak_switches
