// Hawtrak stand-in that does not compile
module hawtrak (
  input real VDD, VSS, VCM, INP, INN,
  output real OUTP, OUTN,
  input logic P1, P1E, P2, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4
);
  always @(posedge P2) OUTP = INP -;
endmodule
