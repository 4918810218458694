// Hawtrak stand-in: ideal sample and hold
module hawtrak #(
  parameter int READY_EDGES = 4
) (
  input real VDD, VSS, VCM, INP, INN,
  output real OUTP, OUTN,
  input logic P1, P1E, P2, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, PD,
  output logic RDY
);
  assign RDY = 1'b1;
  real sample = 0.0;
  real held = 0.0;
  string params;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "hawtrak model: no +params file");
  end

  always @(negedge P1E) sample = INP - INN;
  always @(posedge P2) held = sample;
  always @(posedge P1) held = 0.0;

  always @(held, VCM) begin
    OUTP = VCM + held / 2.0;
    OUTN = VCM - held / 2.0;
  end
endmodule
