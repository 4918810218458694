* Hawtrak constant-Vgs bootstrapped switch
* Shared by the input switches (sampler) and the flip switches (switches block);
* each caller sets the main device width and the boost capacitor side.
.subckt hawtrak_bootstrap IN OUT CK CKB VDD VSS wmain=12 wbranch=3 cside=14.0

* main switch, p-well W follows IN when on and grounds when off
XMS OUT G IN W sky130_fd_pr__nfet_01v8 w={wmain} l=0.15 ad={0.29*wmain} as={0.29*wmain} pd={2*wmain+0.58} ps={2*wmain+0.58}
XMW1 W G IN W sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMW2 W CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* boost capacitor, capm on the floating top
XCB CT CB sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}

* precharge in the off phase
XMPT CT G VDD CT sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMNB CB CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* boost path in the on phase; gate-above-VDD devices sit in the CB p-well
* H rides on CT while CK is still low at the start of track, so its pull-down is cascoded
XMPS G H CT CT sky130_fd_pr__pfet_01v8 w={wbranch} l=0.15 ad={0.29*wbranch} as={0.29*wbranch} pd={2*wbranch+0.58} ps={2*wbranch+0.58}
XMNI CB G IN CB sky130_fd_pr__nfet_01v8 w={wbranch} l=0.15 ad={0.29*wbranch} as={0.29*wbranch} pd={2*wbranch+0.58} ps={2*wbranch+0.58}
XMNHC H VDD HC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNH HC CK CB CB sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPH H G CT CT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate discharge, cascoded so no Vds exceeds VDD
XMNC G VDD N1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND N1 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* well junctions (area in m^2, perimeter in m, as the kit model scales them): two p-wells in one deep n-well at VDD, CT n-well to substrate
XDW1 W VDD sky130_fd_pr__model__parasitic__diode_pw2dn area={(4*wmain+10)*1e-12} perim={(2*wmain+16)*1e-6}
XDW2 CB VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=30e-12 perim=24e-6
XDDN VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area={(6*wmain+80)*1e-12} perim={(2*wmain+40)*1e-6}
XDCT VSS CT sky130_fd_pr__model__parasitic__diode_ps2dn area=20e-12 perim=18e-6

* wire loads (estimate)
CWG G VSS 6f
CWCT CT VSS 8f
CWCB CB VSS 8f
CWH H VSS 2f
.ends hawtrak_bootstrap
