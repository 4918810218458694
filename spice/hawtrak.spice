* Hawtrak sample-and-hold
.subckt hawtrak VDD VSS VCM INP INN OUTP OUTN P1 P1E P2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xsampler INP INN BOTP BOTN TOPP TOPN CKB VDD VSS hawtrak_sampler
xswitches P1 P1E P2 CK CKB Q1 Q1B Q2 Q2B BOTP BOTN TOPP TOPN OUTP OUTN VTP VDD VSS hawtrak_switches
* crossed for negative feedback in hold: TOPP drives the inverting input
xota TOPN TOPP OUTP OUTN CMC TRP TRN VBN VBP VBCN VBCP VBCM Q1 VDD VSS hawtrak_ota
xcmfb OUTP OUTN VCM VBCM CMC Q1 Q1B Q2 Q2B VDD VSS hawtrak_cmfb
xbias VBN VBP VBCN VBCP VBT VTP VDD VSS hawtrak_bias
xtrimdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VCM VBT TRP TRN VDD VSS hawtrak_trimdac
.ends hawtrak
