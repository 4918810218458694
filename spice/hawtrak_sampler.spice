* Hawtrak sampler core
.include hawtrak_bootstrap.spice
.subckt hawtrak_sampler INP INN BOTP BOTN TOPP TOPN CKB VDD VSS

* input switches, Ron under 100 ohm at ss_cold
* The boost capacitor is 12 um so that, after sharing with G, CT stays within 0.3 V
* of VDD in track with IN near VSS, where the precharge pfet's well sits below VDD.
XBOOTP INP BOTP CKB GP HP CTP CBP VDD VSS hawtrak_bootstrap wmain=12 wbranch=3 cside=12.0 kside=6.5 bside=10.0
XBOOTN INN BOTN CKB GN HN CTN CBN VDD VSS hawtrak_bootstrap wmain=12 wbranch=3 cside=12.0 kside=6.5 bside=10.0

* Cs, ten 200 fF units a side (2.0 pF), capm on the top plate
XCSP0 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP1 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP2 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP3 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP4 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP5 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP6 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP7 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP8 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP9 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN0 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN1 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN2 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN3 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN4 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN5 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN6 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN7 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN8 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN9 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.ends hawtrak_sampler
