* Stress testbench cell

.subckt cell VDD VSS IN OUT P1 P2
XMN1 mid P1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 OUT P2 mid VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 OUT IN VDD well sky130_fd_pr__pfet_01v8 w = 2 l = 0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load
XD1 VSS nw sky130_fd_pr__model__parasitic__diode_pw2dn area=4 perim=8
R1 nw VDD 10k
R2 well VDD 1k
.ends
