// Hawtrak trim register reset bench

`timescale 1ns / 1ps

module hawtrak_trim_reset_tb;

  logic sclk_value, sdata_value, load_value, reset_value;
  logic drive_inputs = 1'b0;
  wire SCLK, SDATA, LOAD, RST_N;
  logic TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
  int unknowns = 0;

  // Leave the inputs floating until they are driven
  assign SCLK = drive_inputs ? sclk_value : 1'bz;
  assign SDATA = drive_inputs ? sdata_value : 1'bz;
  assign LOAD = drive_inputs ? load_value : 1'bz;
  assign RST_N = reset_value;

  hawtrak_trim register_under_test (
    .SCLK(SCLK), .SDATA(SDATA), .LOAD(LOAD), .RST_N(RST_N),
    .TRIM0(TRIM0), .TRIM1(TRIM1), .TRIM2(TRIM2), .TRIM3(TRIM3), .TRIM4(TRIM4)
  );

  task automatic count_unknowns(input string when);
    logic [4:0] outputs;
    int found;
    outputs = {TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};
    found = 0;
    for (int index = 0; index < 5; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) found++;
    unknowns += found;
    $display("%s: TRIM4..TRIM0 %b, %0d unknown", when, outputs, found);
  endtask

  initial begin
    // Assert reset with the other inputs floating
    #10 reset_value = 1'b0;
    #40 count_unknowns("reset with SCLK, SDATA and LOAD floating");

    // Toggle the clock through X with unknown data and load
    drive_inputs = 1'b1;
    {sclk_value, sdata_value, load_value} = 3'bxxx;
    #20 sclk_value = 1'b1;
    #20 sclk_value = 1'bx;
    #20 sclk_value = 1'b0;
    #20 sclk_value = 1'b1;
    #20 count_unknowns("reset with SCLK toggled and SDATA and LOAD unknown");

    // Release with the clock low
    sclk_value = 1'b0;
    load_value = 1'b0;
    #20 reset_value = 1'b1;
    #30 count_unknowns("reset released");

    // Clock once with unknown data
    #20 sclk_value = 1'b1;
    #30 count_unknowns("first SCLK edge with SDATA unknown and LOAD low");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
