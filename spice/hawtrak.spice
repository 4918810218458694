* Hawtrak sample-and-hold
.subckt hawtrak VDD VSS VCM INP INN OUTP OUTN P1 P1E P2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PD RDY
xsequencer PD P1 P1E P2 VBP VTP RT VCM OUTP OUTN BOTP BOTN VBCM CMC P1S P1R P1EI P2I PDI PDB HALT HALTB RDY VDD VSS hawtrak_sequencer
xsampler INP INN BOTP BOTN TOPP TOPN CKB VDD VSS hawtrak_sampler
xswitches P1S P1R P1EI P2I CK CKB Q1 Q1B Q2 Q2B BOTP BOTN TOPP TOPN OUTP OUTN VTP VDD VSS hawtrak_switches
* crossed for negative feedback in hold: TOPP drives the inverting input
xota TOPN TOPP OUTP OUTN CMC TRP TRN VBN VBP VBCN VBCP VBCM Q1 HALT HALTB PDB VDD VSS hawtrak_ota
xcmfb OUTP OUTN VCM VBCM CMC Q1 Q1B Q2 Q2B VDD VSS hawtrak_cmfb
xbias VBN VBP VBCN VBCP VBT VTP PDI PDB VDD VSS hawtrak_bias
xtrimdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VCM VBT TRP TRN RT PDB VDD VSS hawtrak_trimdac
.ends hawtrak
