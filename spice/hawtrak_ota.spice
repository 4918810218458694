* Hawtrak fully differential OTA
.subckt hawtrak_ota VIP VIN OUTP OUTN CMC TRP TRN VBN VBP VBCN VBCP VBCM Q1 HALT HALTB PDB VDD VSS

* input pair, W*L = 60 um^2 for offset, lvt for tail headroom at VTP
XM1A TRP VIP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6
XM1B TRN VIN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6

* input cascodes; trim currents enter at their sources
XM3A X1A VBCN TRP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XM3B X1B VBCN TRN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

* pfet cascoded loads, 8x the bias branch
XM5A X1A VBCP PA VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.6 as=18.6 pd=128.6 ps=128.6
XM5B X1B VBCP PB VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.6 as=18.6 pd=128.6 ps=128.6
XM7A PA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.6 as=18.6 pd=128.6 ps=128.6
XM7B PB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.6 as=18.6 pd=128.6 ps=128.6

* tail: fixed half from VBN, other half sensed from X1 (stage 1 common mode)
* The sensing halves are replicas of the stage 2 nfets, so they also hold
* X1 at the gate level that gives stage 2 its current.
XM0 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.3 as=9.3 pd=64.6 ps=64.6
XM2A TAIL SA VSS VSS sky130_fd_pr__nfet_01v8 w=9.6 l=0.3 ad=2.78 as=2.78 pd=19.8 ps=19.8
XM2B TAIL SB VSS VSS sky130_fd_pr__nfet_01v8 w=9.6 l=0.3 ad=2.78 as=2.78 pd=19.8 ps=19.8

* gate lines of the sense halves (met1, about 4 ohm)
* They are the only series element in the stage 1 common-mode loop, so the
* stability bench injects across them.
RSA X1A SA sky130_fd_pr__res_generic_m1 w=0.14 l=4
RSB X1B SB sky130_fd_pr__res_generic_m1 w=0.14 l=4

* stage 2, nfet common source
XM9A OUTP X1A VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.3 ad=13.1 as=13.1 pd=90.6 ps=90.6
XM9B OUTN X1B VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.3 ad=13.1 as=13.1 pd=90.6 ps=90.6

* stage 2 loads: fixed half on VBCM, other half on the CMFB output
* VBCM comes from a replica of stage 2 driven by both stage 1 outputs, so the
* loads carry what the nfets draw at any corner and the CMFB only trims it.
* The follower XMLF holds the replica drain R near the output level, so the
* replica sees the Vds of stage 2. Replica nfets stay at 7 um or more to share
* the model bin of XM9, and XCLR is the dominant pole of the replica loop.
XM9RA R X1A VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.3 ad=2.18 as=2.18 pd=15.58 ps=15.58
XM9RB R X1B VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.3 ad=2.18 as=2.18 pd=15.58 ps=15.58
XM11R R VBCM VDD VDD sky130_fd_pr__pfet_01v8 w=29.4 l=1 ad=8.53 as=8.53 pd=59.38 ps=59.38
XMLF VDD R VBCM VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMLS VBCM VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLR R VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XM11A OUTP VBCM VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=1 ad=13.1 as=13.1 pd=90.6 ps=90.6
XM11B OUTN VBCM VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=1 ad=13.1 as=13.1 pd=90.6 ps=90.6
XM13A OUTP CMC VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=1 ad=13.1 as=13.1 pd=90.6 ps=90.6
XM13B OUTN CMC VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=1 ad=13.1 as=13.1 pd=90.6 ps=90.6

* stage 1 reset in track
* The OTA is open loop in track with its inputs both at VTP, so stage 1 would
* rail on its own offset and stage 2 would overpower the output reset switch.
XMXR X1A Q1 X1B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* halt until the bias runs, and in power-down
* Stage 1 outputs go to VSS and VBCM to VDD, so stage 2, its loads and the replica
* are off and the park hold on the outputs does not fight them. VBCM would
* otherwise fall to ground with the bias off and turn every load fully on.
XMHA X1A HALT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHB X1B HALT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHC VBCM HALTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHR R HALTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold the load sources at VDD in power-down
* With both load pfets off, VBP's rise to VDD couples PA and PB above VDD through the
* wide loads' gates, and nothing else drains them while stage 1 is pulled low.
XMPDA PA PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPDB PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Miller compensation with nulling resistors
XRZA X1A ZA sky130_fd_pr__res_generic_po w=1 l=5
XRZB X1B ZB sky130_fd_pr__res_generic_po w=1 l=5
XCCA ZA OUTP sky130_fd_pr__cap_mim_m3_1 w=41.08 l=41.08
XCCB ZB OUTN sky130_fd_pr__cap_mim_m3_1 w=41.08 l=41.08

* wire loads (estimate)
CWX1A X1A VSS 10f
CWX1B X1B VSS 10f
CWOP OUTP VSS 25f
CWON OUTN VSS 25f
CWTL TAIL VSS 10f
.ends hawtrak_ota
