// Hawtrak stand-in that does not compile
module hawtrak #(
  parameter int READY_EDGES = 4
) (
  input real VDD, VSS, VCM, INP, INN,
  output real OUTP, OUTN,
  input logic P1, P1E, P2, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, PD,
  output logic RDY
);
  always @(posedge P2) OUTP = INP -;
endmodule
