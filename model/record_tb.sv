// Model record testbench

`timescale 1ns / 1ps

module record_tb;
  localparam real PER = 50.0;
  localparam int MAX_PERIODS = 65536;

  real vdd = 1.8, vss = 0.0, vcm = 0.9, inp = 0.9, inn = 0.9;
  real outp, outn;
  logic p1 = 1, p1e = 1, p2 = 0;
  logic [4:0] trim;
  real levels[MAX_PERIODS];
  string path;
  integer file, periods, code, period, count;

  logic ready;

  // ready from t = 0, so the record starts with its first period
  hawtrak #(.READY_EDGES(0)) dut (
    .VDD(vdd), .VSS(vss), .VCM(vcm), .INP(inp), .INN(inn), .OUTP(outp), .OUTN(outn),
    .P1(p1), .P1E(p1e), .P2(p2),
    .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]), .TRIM4(trim[4]),
    .PD(1'b0), .RDY(ready)
  );

  initial begin
    // Read one differential input a period
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "record_tb: no +stimulus=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "record_tb: cannot open %s", path);
    periods = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%g\n", levels[periods]);
      if (count != 1) $fatal(1, "record_tb: %s line %0d does not parse", path, periods + 1);
      periods++;
      if (periods == MAX_PERIODS) $fatal(1, "record_tb: %s holds more than %0d levels", path, MAX_PERIODS);
    end
    $fclose(file);
    if (!$value$plusargs("code=%d", code)) code = 16;
    trim = code;

    // Hold each level for its own period
    for (period = 0; period < periods; period++) begin
      inp = vcm + 0.5 * levels[period];
      inn = vcm - 0.5 * levels[period];
      #(PER / 2 - 2.0) p1e = 0;
      #0.5 p1 = 0;
      #1.0 p2 = 1;
      #(PER / 2 - 0.5) p2 = 0;
      #0.001 $display("held %0d %.12e", period, outp - outn);
      #0.999 p1 = 1;
      p1e = 1;
    end
    $display("record_tb: %0d periods done", periods);
    $finish;
  end
endmodule
