* Hawtrak power-down and ready sequencer

.subckt hawtrak_sequencer_inverter A Y VDD VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends hawtrak_sequencer_inverter

* B is the stack device next to VSS, so a held B keeps a toggling A from moving Y
.subckt hawtrak_sequencer_nand A B Y VDD VSS wn=0.84 wp=0.84
XMNA Y A MID VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends hawtrak_sequencer_nand

* B is the stack device next to VDD
.subckt hawtrak_sequencer_nor A B Y VDD VSS wn=0.42 wp=1.68
XMPB MID B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPA Y A MID VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends hawtrak_sequencer_nor

.subckt hawtrak_sequencer_slow A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends hawtrak_sequencer_slow

.subckt hawtrak_sequencer_nor3 A B C Y VDD VSS
* The pull-downs are wide so that ENABLE falls as soon as one input resolves in the
* supply ramp, which resets the counter before it can settle with RDY high.
XMPC MIDC C VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMPB MIDB B MIDC VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMPA Y A MIDB VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hawtrak_sequencer_nor3

* Rising-edge D flip-flop with Q reset low while RSTB is low. Both loops are clocked,
* so no transmission gate ever drives against a feedback gate.
.subckt hawtrak_sequencer_flop D CK RSTB Q QB VDD VSS

* local clocks
XCLKB CK CLKB VDD VSS hawtrak_sequencer_inverter
XCLK CLKB CLK VDD VSS hawtrak_sequencer_inverter

* master, open while CK is low
XMT1N D CLKB MASTER VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT1P D CLK MASTER VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMASTER MASTER RSTB CROSS VDD VSS hawtrak_sequencer_nand wn=0.42 wp=0.42
XMASTERFB CROSS MASTERFB VDD VSS hawtrak_sequencer_inverter
XMT2N MASTERFB CLK MASTER VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT2P MASTERFB CLKB MASTER VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave, open while CK is high; SLAVE holds QB
XMT3N CROSS CLK SLAVE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT3P CROSS CLKB SLAVE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ SLAVE Q VDD VSS hawtrak_sequencer_inverter
XSLAVE Q RSTB SLAVEFB VDD VSS hawtrak_sequencer_nand wn=0.42 wp=0.42
XMT4N SLAVEFB CLKB SLAVE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT4P SLAVEFB CLK SLAVE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* buffered complement
XQB Q QB VDD VSS hawtrak_sequencer_inverter
.ends hawtrak_sequencer_flop

.subckt hawtrak_sequencer PD P1 P1E P2 VBP VTP RT VCM OUTP OUTN BOTP BOTN VBCM CMC P1S P1R P1EI P2I PDI PDB HALT HALTB RDY VDD VSS

* buffer the power-down pin
XPDB PD PDB VDD VSS hawtrak_sequencer_inverter wn=0.42 wp=0.84
XPDI PDB PDI VDD VSS hawtrak_sequencer_inverter wn=1 wp=2

* sense the bias core current
* XMCD, XMVD and XMRD hold the mirror drains at VDD in power-down, where VBP's rise
* would otherwise couple them above VDD and leave them there.
* A quarter of the core branch (about 7 uA at tt) into about 157 kohm gives 1.1 V,
* and the skewed inverter trips near the nfet threshold, about half of that.
XMCM CURRENT_MIRROR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCS CURRENT_SENSE PDI CURRENT_MIRROR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCD CURRENT_MIRROR PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRCS CURRENT_SENSE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=160
XMCN CURRENT_READ CURRENT_SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP CURRENT_READ CURRENT_SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XMCP is short so that CURRENT_READ follows VDD from about 0.65 V in the ramp,
* while the core is still dark; the read still trips near 0.7 V of CURRENT_SENSE.
XCURRENTOK CURRENT_READ CURRENT_OK VDD VSS hawtrak_sequencer_inverter
XCURRENTLOW CURRENT_OK CURRENT_LOW VDD VSS hawtrak_sequencer_inverter

* sense VTP against about 0.7 V
* VTP is read through a 200 ns low-pass, because the top plates move it by up to
* a few hundred millivolts for some tens of nanoseconds when an input goes to a rail,
* and that must not park a running macro.
XRVF VTP VTP_FILTERED VSS sky130_fd_pr__res_high_po w=0.35 l=200
XCVF VTP_FILTERED VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* The nfet carries the 4 uA pull-up at a VTP of about 0.7 V at tt. The long pfet
* keeps VTP_SENSE high, so VTP reads low, while the bias is off and its mirror is dark.
XMVM VTP_MIRROR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVS VTP_SENSE PDI VTP_MIRROR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVD VTP_MIRROR PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMVL VTP_SENSE VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMVN VTP_SENSE VTP_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58
XVTPOK VTP_SENSE VTP_OK VDD VSS hawtrak_sequencer_inverter

* sense the trim reference RT against about 0.6 V
* RT sits at VCM once the reference loop runs, about 1 us after the core at tt,
* because GR slews down from VDD. A wide lvt nfet keeps the trip near its
* threshold, well under VCM at ss_cold.
XMRM RT_MIRROR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS RT_SENSE PDI RT_MIRROR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD RT_MIRROR PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRL RT_SENSE VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRN RT_SENSE RT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRTOK RT_SENSE RT_OK VDD VSS hawtrak_sequencer_inverter
XREFLOW VTP_OK RT_OK REFERENCE_LOW VDD VSS hawtrak_sequencer_nand

* combine them with PD and halt the OTA until they hold
XENABLE CURRENT_LOW REFERENCE_LOW PDI ENABLE VDD VSS hawtrak_sequencer_nor3
XHALT ENABLE HALT VDD VSS hawtrak_sequencer_inverter wn=0.84 wp=1.68
XHALTB HALT HALTB VDD VSS hawtrak_sequencer_inverter wn=0.84 wp=1.68

* gate the pin phases off in power-down, so nothing behind them toggles
XP1B P1 PDI P1B VDD VSS hawtrak_sequencer_nor wn=0.84 wp=3.36
XP1EB P1E PDI P1EB VDD VSS hawtrak_sequencer_nor wn=0.84 wp=3.36
XCLOCK P1B CLOCK VDD VSS hawtrak_sequencer_inverter

* count four P1 rising edges after ENABLE rises
* Stage 1 toggles through NEXT, which stays low once COUNT3 is set, so the count
* stops at four without gating any clock.
XNEXT COUNT1 COUNT3 NEXT VDD VSS hawtrak_sequencer_nor
XCOUNT1 NEXT CLOCK ENABLE COUNT1 COUNT1B VDD VSS hawtrak_sequencer_flop
XCOUNT2 COUNT2B COUNT1B ENABLE COUNT2 COUNT2B VDD VSS hawtrak_sequencer_flop
XCOUNT3 COUNT3B COUNT2B ENABLE COUNT3 COUNT3B VDD VSS hawtrak_sequencer_flop

* drive the ready pin and park
* Skewed low, so that RDY stays under half the supply while the counter is
* still undefined in the ramp (0.37 of VDD at most, ff_cold).
XRDY COUNT3B RDY VDD VSS hawtrak_sequencer_inverter wn=2 wp=0.42
XRUN PDI COUNT3B RUN VDD VSS hawtrak_sequencer_nor wn=0.84 wp=3.36

* stretch RUN's fall by about 2 ns for the resets, the top plates and the holds
* At park entry the input and flip switches open on RUN first, and only then do
* the top plates go to VTP and the holds close. At release all move together.
XDELAY1 RUN RUN_DELAY1 VDD VSS hawtrak_sequencer_slow
XDELAY2 RUN_DELAY1 RUN_DELAY VDD VSS hawtrak_sequencer_slow
XCDELAY1 RUN_DELAY1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCDELAY2 RUN_DELAY VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XPARK RUN RUN_DELAY PARK VDD VSS hawtrak_sequencer_nor wn=1.68 wp=3.36
XRUNL PARK RUNL VDD VSS hawtrak_sequencer_inverter wn=1.68 wp=3.36

* gate the phases, each one NAND and one inverter or NOR deep
* RUN rises a few gate delays after a P1 rising edge, while P1 and P1E are high
* and P2 is low, so P1S rises once and the other three do not move.
XP1SB P1 RUN P1SB VDD VSS hawtrak_sequencer_nand wn=1.68 wp=1.68
XP1S P1SB P1S VDD VSS hawtrak_sequencer_inverter wn=1 wp=2
XP1R P1B RUNL P1R VDD VSS hawtrak_sequencer_nand wn=1.68 wp=1.68
XP1EI P1EB RUNL P1EI VDD VSS hawtrak_sequencer_nand wn=1.68 wp=1.68
XP2B P2 RUN P2B VDD VSS hawtrak_sequencer_nand wn=1.68 wp=1.68
XP2I P2B P2I VDD VSS hawtrak_sequencer_inverter wn=1 wp=2

* hold the outputs at VCM, lvt transmission gates as in the output reset
XMOPN OUTP PARK VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOPP OUTP RUNL VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMONN OUTN PARK VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMONP OUTN RUNL VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hold the bottom plates at VCM
* The input and flip switches are open in park, and VTP, with the top plates on it,
* falls to VSS in power-down and rises at wake-up. Held here, the bottom plates do
* not follow it below VSS, and every Cs starts its first track at the charge of a
* zero input.
XMBPN BOTP PARK VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBPP BOTP RUNL VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNN BOTN PARK VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNP BOTN RUNL VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold CMC at VBCM
* VBCM runs from its working level up to VDD while the OTA is halted, so the hold
* is a full transmission gate. Plain devices keep the leakage onto CMC low in hold.
* XMCMS, gate on VSS, stands between CMC and the pfet's drain, because CMC can fall
* below VSS in an overload while RUNL holds that pfet's gate at VDD.
XMCMN CMC PARK VBCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCMS CMC VSS CMCH VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMCMP CMCH RUNL VBCM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* wire loads (estimate)
CWPARK PARK VSS 10f
CWRUN RUN VSS 10f
CWRUNL RUNL VSS 10f
CWHALT HALT VSS 10f
CWHALTB HALTB VSS 10f
.ends hawtrak_sequencer
