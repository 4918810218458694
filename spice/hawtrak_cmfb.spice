* Hawtrak switched-capacitor CMFB
.subckt hawtrak_cmfb OUTP OUTN VCM VBCM CMC Q1 Q1B Q2 Q2B VDD VSS

* sense capacitors, always across the outputs (150 fF)
XCSP CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCSN CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51

* refresh capacitors (150 fF), charged to VCM and VBCM in track, across the sense caps in hold;
* the output and VCM sides need lvt transmission gates, since an nfet alone is
* nearly off from 0.9 V up at ss_cold
* equal to the sense caps so a cycle halves a common-mode error
XCRP RBP RAP sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCRN RBN RAN sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XM1P RAP Q1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6P RAP Q1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1N RAN Q1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6N RAN Q1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2P RBP Q1 VBCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2N RBN Q1 VBCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3P RAP Q2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5P RAP Q2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3N RAN Q2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5N RAN Q2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4P RBP Q2 CMC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4N RBN Q2 CMC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads (estimate)
CWCMC CMC VSS 10f
.ends hawtrak_cmfb
