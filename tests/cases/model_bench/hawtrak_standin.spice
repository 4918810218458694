* Hawtrak stand-in that follows its input

* The differential output follows the input plus 1 mV a trim code, through
* 1 kohm into the 1 pF loads, so it settles with a 1 ns time constant and no
* clocking. Clocks are left unconnected inside.
.subckt hawtrak VDD VSS VCM INP INN OUTP OUTN P1 P1E P2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PD RDY

* output halves about VCM
BP DP VSS V = v(VCM) + (v(INP) - v(INN))/2 + 0.5e-3*(v(TRIM0) + 2*v(TRIM1) + 4*v(TRIM2) + 8*v(TRIM3) + 16*v(TRIM4))/v(VDD)
BN DN VSS V = v(VCM) - (v(INP) - v(INN))/2 - 0.5e-3*(v(TRIM0) + 2*v(TRIM1) + 4*v(TRIM2) + 8*v(TRIM3) + 16*v(TRIM4))/v(VDD)
RP DP OUTP 1k
RN DN OUTN 1k

* top plates at a fifth of the output swing about 1 V
BTP TOPP VSS V = 1.0 + 0.2*(v(DP) - v(VCM))
BTN TOPN VSS V = 1.0 + 0.2*(v(DN) - v(VCM))

* CMFB nets that the fixture presets and reads, held by dividers here
RC1 VDD CMC 100k
RC2 CMC VSS 100k
RB1 VDD VBCM 100k
RB2 VBCM VSS 50k

* ready at once, PD left unconnected
RRDY VDD RDY 10k
.ends hawtrak
