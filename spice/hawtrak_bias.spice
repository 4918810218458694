* Hawtrak bias
.subckt hawtrak_bias VBN VBP VBCN VBCP VBT VTP PD PDB VDD VSS

* constant-gm core, 1:4; XRB sets about 29 uA a branch at tt, and every mirror below scales from it
XMB1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 VBP VBN RS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRB RS VSS VSS sky130_fd_pr__res_high_po w=1 l=10
XMB3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB4 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up: SU stays high until VBN conducts, and meanwhile pulls current through the core
* The injector is weak and the sensing nfet wide, so SU falls well below the
* running VBN at ss_cold; a strong injector held VBP at VBN there.
* XMSP switches the pull-up off in power-down next to SU, while XMS1 keeps SUP at VDD.
* With PD on XMS1's long gate, or with SUP left low in power-down, the long channel's
* charge kicked SU about 0.45 V below ground when PD fell.
XMS1 SUP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XCSUP holds SUP to VDD while the supply is still below both pfets' thresholds. SUP
* had only their reverse-biased junctions then, and the stress bench drove it to -5.1 V
* (tt) in the ramp; with 32 fF it stays between VSS and VDD.
XCSUP SUP VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMSP SU PD SUP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3 VBP SU VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VBCP: pfet diode less 0.3 V across RP
XMP1 NP1 NP1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRP NP1 VBCP VSS sky130_fd_pr__res_high_po w=1 l=40
XMN1 VBCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBCN: cascode replica over 0.5 V
XMP2 VBCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 VBCN VBCN NC VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58
XRC NC VSS VSS sky130_fd_pr__res_high_po w=1 l=70

* VTP: input-pair replica over 0.3 V, so the OTA tail keeps that much
* XCVTP is about 9 pF because a single-sided overload moves about 2 pC onto or off the
* top plates at each of its edges, which the replica (29 uA up, about 13 kohm down)
* cannot return within a track. With 1 pF, VTP was up to 150 mV high at the next
* sampling instant and the top-plate switches had too little drive to settle.
XMP3 VTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN3 VTP VTP NT VSS sky130_fd_pr__nfet_01v8_lvt w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
XRT NT VSS VSS sky130_fd_pr__res_high_po w=1 l=40
XCVTP VTP VSS sky130_fd_pr__cap_mim_m3_1 w=66.6 l=66.6

* VBT for the trim reference amplifier, a quarter of a bias branch
XMP5 VBT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down: core at its zero-current state, start-up off, every level at its off rail
* XMSP is off in power-down, so XMDS holds SU and the injector XMS3 low. XMDT is
* weak, so that VTP, with its 9 pF, and the top plates fall over a few microseconds, which
* the park hold on the bottom plates can follow.
XMDN VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDS SU PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDCP VBCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMDCN VBCN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDT VTP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDB VBT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads (estimate)
CWVBN VBN VSS 20f
CWVBP VBP VSS 20f
CWVBCN VBCN VSS 20f
CWVBCP VBCP VSS 20f
.ends hawtrak_bias
