* Hawtrak stand-in with a static trimmed offset

* Each set TRIM bit sinks 2^k unit currents from OUTP, and OUTN always sinks
* 13 units, so the offset falls by one step a code and crosses zero near code
* 13. The loads are poly resistors of two kinds with different temperature
* coefficients, which makes the offset at every code move with temperature.
* Inputs, clocks and VCM are left unconnected inside.
.subckt hawtrak VDD VSS VCM INP INN OUTP OUTN P1 P1E P2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PD RDY

* loads
XRP VDD OUTP VSS sky130_fd_pr__res_high_po w=2.5 l=0.5
XRN VDD OUTN VSS sky130_fd_pr__res_xhigh_po w=5 l=0.5

* trim sinks
XMT0 OUTP TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1 OUTP TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2 OUTP TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3 OUTP TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT4 OUTP TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CMFB nets that the procedure presets and reads, held by dividers here
XRC1 VDD CMC VSS sky130_fd_pr__res_high_po w=1 l=20
XRC2 CMC VSS VSS sky130_fd_pr__res_high_po w=1 l=20
XRB1 VDD VBCM VSS sky130_fd_pr__res_high_po w=1 l=30
XRB2 VBCM VSS VSS sky130_fd_pr__res_high_po w=1 l=20

* fixed sink
XMF OUTN VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready at once, PD left unconnected
RRDY VDD RDY 10k
.ends hawtrak
