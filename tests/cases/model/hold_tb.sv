// Model hold testbench

`timescale 1ns / 1ps

module hold_tb;
  localparam real PER = 50.0;

  real vdd = 1.8, vss = 0.0, vcm = 0.9, inp = 0.9, inn = 0.9;
  real outp, outn;
  logic p1 = 1, p1e = 1, p2 = 0;
  logic [4:0] trim = 5'd16;
  real vin = 0.0, late = 0.0, probe_ns = -1.0;
  integer periods = 2, code = 16, period;

  logic ready;

  // ready from t = 0, as a deck that starts from an operating point
  hawtrak #(.READY_EDGES(0)) dut (
    .VDD(vdd), .VSS(vss), .VCM(vcm), .INP(inp), .INN(inn), .OUTP(outp), .OUTN(outn),
    .P1(p1), .P1E(p1e), .P2(p2),
    .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]), .TRIM4(trim[4]),
    .PD(1'b0), .RDY(ready)
  );

  task automatic drive(input real volts);
    inp = vcm + 0.5 * volts;
    inn = vcm - 0.5 * volts;
  endtask

  // Clock the periods
  initial begin
    void'($value$plusargs("vin=%g", vin));
    if (!$value$plusargs("late=%g", late)) late = vin;
    void'($value$plusargs("periods=%d", periods));
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("probe_ns=%g", probe_ns));
    if ($test$plusargs("trim_x")) trim = 5'bx0000;
    else trim = code;

    for (period = 0; period < periods; period++) begin
      drive(vin);
      #(PER / 2 - 2.0) p1e = 0;
      #0.25 drive(late);
      #0.25 p1 = 0;
      #1.0 p2 = 1;
      #(PER / 2 - 0.5) p2 = 0;
      #0.001 $display("held %0d %.12e", period, outp - outn);
      #0.999 p1 = 1;
      p1e = 1;
    end
    $finish;
  end

  // Read the output mid-hold
  initial begin
    #0.001;
    if (probe_ns >= 0.0) begin
      #(probe_ns);
      $display("probe %.3f %.12e", $realtime, outp - outn);
    end
  end
endmodule
