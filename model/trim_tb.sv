// Model trim testbench

`timescale 1ns / 1ps

module trim_tb;
  localparam real PER = 50.0;

  real vdd = 1.8, vss = 0.0, vcm = 0.9;
  real outp[5], outn[5];
  logic p1 = 1, p1e = 1, p2 = 0;
  logic [4:0] trim = 5'd0;
  integer code;
  logic [4:0] ready;

  // One part at each condition, inputs at VCM, each ready from t = 0
  hawtrak #(.PARAMS_PLUSARG("params_nominal"), .READY_EDGES(0)) nominal (
    .VDD(vdd), .VSS(0.0), .VCM(vcm), .INP(vcm), .INN(vcm), .OUTP(outp[0]), .OUTN(outn[0]),
    .P1(p1), .P1E(p1e), .P2(p2),
    .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]), .TRIM4(trim[4]),
    .PD(1'b0), .RDY(ready[0])
  );
  hawtrak #(.PARAMS_PLUSARG("params_cold"), .READY_EDGES(0)) cold (
    .VDD(vdd), .VSS(0.0), .VCM(vcm), .INP(vcm), .INN(vcm), .OUTP(outp[1]), .OUTN(outn[1]),
    .P1(p1), .P1E(p1e), .P2(p2),
    .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]), .TRIM4(trim[4]),
    .PD(1'b0), .RDY(ready[1])
  );
  hawtrak #(.PARAMS_PLUSARG("params_hot"), .READY_EDGES(0)) hot (
    .VDD(vdd), .VSS(0.0), .VCM(vcm), .INP(vcm), .INN(vcm), .OUTP(outp[2]), .OUTN(outn[2]),
    .P1(p1), .P1E(p1e), .P2(p2),
    .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]), .TRIM4(trim[4]),
    .PD(1'b0), .RDY(ready[2])
  );
  hawtrak #(.PARAMS_PLUSARG("params_low_supply"), .READY_EDGES(0)) low_supply (
    .VDD(1.7), .VSS(0.0), .VCM(vcm), .INP(vcm), .INN(vcm), .OUTP(outp[3]), .OUTN(outn[3]),
    .P1(p1), .P1E(p1e), .P2(p2),
    .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]), .TRIM4(trim[4]),
    .PD(1'b0), .RDY(ready[3])
  );
  hawtrak #(.PARAMS_PLUSARG("params_high_supply"), .READY_EDGES(0)) high_supply (
    .VDD(1.9), .VSS(0.0), .VCM(vcm), .INP(vcm), .INN(vcm), .OUTP(outp[4]), .OUTN(outn[4]),
    .P1(p1), .P1E(p1e), .P2(p2),
    .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]), .TRIM4(trim[4]),
    .PD(1'b0), .RDY(ready[4])
  );

  // Step through every code, one period each
  initial begin
    for (code = 0; code < 32; code++) begin
      trim = code;
      #(PER / 2 - 2.0) p1e = 0;
      #0.5 p1 = 0;
      #1.0 p2 = 1;
      #(PER / 2 - 0.5) p2 = 0;
      #0.001;
      $display("offset nominal %0d %.12e", code, outp[0] - outn[0]);
      $display("offset cold %0d %.12e", code, outp[1] - outn[1]);
      $display("offset hot %0d %.12e", code, outp[2] - outn[2]);
      $display("offset low_supply %0d %.12e", code, outp[3] - outn[3]);
      $display("offset high_supply %0d %.12e", code, outp[4] - outn[4]);
      #0.999 p1 = 1;
      p1e = 1;
    end
    $finish;
  end
endmodule
