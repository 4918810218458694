// Model ready testbench

`timescale 1ns / 1ps

module ready_tb;
  localparam real PER = 50.0;

  real vdd = 0.0, vss = 0.0, vcm = 0.9, inp = 1.0, inn = 0.8;
  real outp, outn;
  logic p1 = 1, p1e = 1, p2 = 0, pd = 0;
  logic ready;
  integer edges = 0, periods = 12, pd_period = 7, supply_period = 1;

  hawtrak dut (
    .VDD(vdd), .VSS(vss), .VCM(vcm), .INP(inp), .INN(inn), .OUTP(outp), .OUTN(outn),
    .P1(p1), .P1E(p1e), .P2(p2),
    .TRIM0(1'b0), .TRIM1(1'b0), .TRIM2(1'b0), .TRIM3(1'b0), .TRIM4(1'b1),
    .PD(pd), .RDY(ready)
  );

  // Report each change of RDY against the P1 rising edges seen so far
  always @(posedge p1) edges++;
  always @(ready) $display("ready %0b edge %0d at %.3f", ready, edges, $realtime);

  // Clock the periods; the supply comes up a quarter into supply_period, PD is high
  // from a quarter into pd_period for one period
  initial begin
    void'($value$plusargs("periods=%d", periods));
    void'($value$plusargs("pd_period=%d", pd_period));
    for (int period = 0; period < periods; period++) begin
      #(PER / 4) pd = (period == pd_period);
      if (period == supply_period) vdd = 1.8;
      #(PER / 4 - 2.0) p1e = 0;
      #0.5 p1 = 0;
      #1.0 p2 = 1;
      #(PER / 2 - 0.5) p2 = 0;
      #0.001 $display("held %0d %.12e", period, outp - outn);
      #0.999 p1 = 1;
      p1e = 1;
    end
    $finish;
  end
endmodule
