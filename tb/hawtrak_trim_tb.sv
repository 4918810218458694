// Hawtrak trim register bench

`timescale 1ns / 1ps

module hawtrak_trim_tb;

  localparam real SCLK_PERIOD_NS = 100.0;
  localparam real CLOCK_PERIOD_NS = 50.0;
  localparam real MID_SUPPLY_V = 0.9;
  localparam int HOLD_PERIODS = 3;
  localparam int CODES = 32;
  localparam logic [4:0] RESET_CODE = 5'b10000;

  // A step may differ from gain * trim_step_v by this fraction of one step.
  localparam real STEP_TOLERANCE = 1e-3;

  logic SCLK = 1'b0;
  logic SDATA = 1'b0;
  logic LOAD = 1'b0;
  logic RST_N;
  logic TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;

  logic P1 = 1'b1;
  logic P1E = 1'b1;
  logic P2 = 1'b0;
  real VDD = 1.8;
  real VSS = 0.0;
  real VCM = MID_SUPPLY_V;
  real INP = MID_SUPPLY_V;
  real INN = MID_SUPPLY_V;
  real OUTP, OUTN;
  logic PD = 1'b0;
  logic RDY;
  int ready_edges = 0;

  real offset_mid_v, trim_step_v, gain;
  real held_v;
  event held;

  int failures = 0;
  int loads = 0;
  bit may_change = 1'b1;
  bit seen[CODES];

  hawtrak_trim register_under_test (
    .SCLK(SCLK), .SDATA(SDATA), .LOAD(LOAD), .RST_N(RST_N),
    .TRIM0(TRIM0), .TRIM1(TRIM1), .TRIM2(TRIM2), .TRIM3(TRIM3), .TRIM4(TRIM4)
  );

  hawtrak macro (
    .VDD(VDD), .VSS(VSS), .VCM(VCM), .INP(INP), .INN(INN), .OUTP(OUTP), .OUTN(OUTN),
    .P1(P1), .P1E(P1E), .P2(P2),
    .TRIM0(TRIM0), .TRIM1(TRIM1), .TRIM2(TRIM2), .TRIM3(TRIM3), .TRIM4(TRIM4),
    .PD(PD), .RDY(RDY)
  );

  function automatic logic [4:0] trim_code();
    return {TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t: %s", $realtime, message);
  endtask

  // Run the phases
  initial begin
    forever begin
      P1 = 1'b1;
      P1E = 1'b1;
      #(CLOCK_PERIOD_NS / 2 - 2.0) P1E = 1'b0;
      #0.5 P1 = 1'b0;
      #1.0 P2 = 1'b1;
      #(CLOCK_PERIOD_NS / 2 - 0.5) P2 = 1'b0;

      // Read half way to the next P1, where the model holds its exact end-of-hold value.
      #0.5 held_v = OUTP - OUTN;
      -> held;
      #0.5;
    end
  end

  // Count the P1 rising edges until the macro is ready
  always @(posedge P1) if (RDY !== 1'b1) ready_edges++;

  // Catch output changes between transfers
  always @(TRIM0, TRIM1, TRIM2, TRIM3, TRIM4)
    if (!may_change) fail($sformatf("TRIM4..TRIM0 moved to %b while no transfer was due", trim_code()));

  task automatic read_params(input string path);
    string line, name;
    real value;
    int file, count, found;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "trim bench: cannot open parameter file %s", path);
    found = 0;
    while ($fgets(line, file)) begin
      count = $sscanf(line, "%s = %g", name, value);
      if (count < 1 || name.substr(0, 0) == "#") continue;
      if (count == 2 && name == "offset_mid_v") begin offset_mid_v = value; found |= 1; end
      if (count == 2 && name == "trim_step_v") begin trim_step_v = value; found |= 2; end
      if (count == 2 && name == "gain") begin gain = value; found |= 4; end
    end
    $fclose(file);
    if (found != 7) $fatal(1, "trim bench: %s lacks offset_mid_v, trim_step_v or gain", path);
    $display("parameters from %s: offset_mid_v %g V, trim_step_v %g V, gain %g", path, offset_mid_v, trim_step_v, gain);
  endtask

  // Drive one SCLK cycle, data set up at the falling edge
  task automatic clock_frame(input logic data, input logic load);
    SDATA = data;
    LOAD = load;
    may_change = load;
    #(SCLK_PERIOD_NS / 2) SCLK = 1'b1;
    #(SCLK_PERIOD_NS / 2) SCLK = 1'b0;
    may_change = 1'b0;
  endtask

  task automatic shift_code(input logic [4:0] code);
    for (int bit_index = 4; bit_index >= 0; bit_index--) clock_frame(code[bit_index], 1'b0);
  endtask

  task automatic expect_code(input logic [4:0] expected, input string when);
    if (trim_code() !== expected) fail($sformatf("TRIM4..TRIM0 %b %s, expected %b", trim_code(), when, expected));
  endtask

  function automatic real held_offset(input int code);
    return gain * (offset_mid_v + trim_step_v * (code - 15.5));
  endfunction

  // Hold a few periods and check the held value against the code and the one before
  task automatic check_hold(input int code, input int previous_code, inout real previous_v);
    real last_v, step_v, expected_v, unit_v;

    unit_v = gain * trim_step_v;
    last_v = 0.0;
    repeat (HOLD_PERIODS) begin
      @(held);
      last_v = held_v;
      if (held_v != held_v) break;
    end
    if (last_v != last_v) begin
      fail($sformatf("held offset at code %0d is not a number", code));
      return;
    end

    expected_v = held_offset(code);
    if ($abs(last_v - expected_v) > STEP_TOLERANCE * $abs(unit_v))
      fail($sformatf("held offset at code %0d is %.6f mV, expected %.6f mV", code, last_v * 1e3, expected_v * 1e3));

    if (code != previous_code) begin
      step_v = last_v - previous_v;
      expected_v = unit_v * (code - previous_code);
      if ((step_v > 0.0) != (expected_v > 0.0) || step_v == 0.0)
        fail($sformatf("offset step from code %0d to %0d is %.6f mV, of the wrong sign", previous_code, code, step_v * 1e3));
      else if ($abs(step_v - expected_v) > STEP_TOLERANCE * $abs(unit_v))
        fail($sformatf("offset step from code %0d to %0d is %.6f mV, expected %.6f mV",
                       previous_code, code, step_v * 1e3, expected_v * 1e3));
    end
    previous_v = last_v;
  endtask

  initial begin
    string params_path, vectors_path, line;
    int vectors, count, code, data, load, frame, number, previous_code;
    real previous_v;

    $timeformat(-9, 1, " ns", 0);
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "trim bench: no +params=FILE");
    if (!$value$plusargs("vectors=%s", vectors_path)) $fatal(1, "trim bench: no +vectors=FILE");
    read_params(params_path);
    vectors = $fopen(vectors_path, "r");
    if (vectors == 0) $fatal(1, "trim bench: cannot open vector file %s", vectors_path);

    // Check the reset state
    RST_N = 1'b0;
    #(SCLK_PERIOD_NS / 4);
    expect_code(RESET_CODE, "in reset");
    #(SCLK_PERIOD_NS / 4) RST_N = 1'b1;
    may_change = 1'b0;
    #(SCLK_PERIOD_NS / 2);
    expect_code(RESET_CODE, "after reset");
    previous_code = RESET_CODE;

    // Wait for the macro, which holds VCM until it is ready
    fork
      wait (RDY === 1'b1);
      #(10 * CLOCK_PERIOD_NS);
    join_any
    disable fork;
    if (RDY !== 1'b1) fail("RDY still low ten periods after the start");
    else if (ready_edges != 4) fail($sformatf("RDY rose after %0d P1 edges, expected 4", ready_edges));
    $display("macro ready after %0d P1 edges", ready_edges);
    check_hold(previous_code, previous_code, previous_v);
    $display("reset code %b, held offset %.4f mV", trim_code(), previous_v * 1e3);

    // Shift without transfer, then transfer twice
    shift_code(5'b00101);
    expect_code(RESET_CODE, "after shifting 00101 without LOAD");
    clock_frame(1'b1, 1'b1);
    expect_code(5'b00101, "after the LOAD cycle");
    clock_frame(1'b0, 1'b1);
    expect_code(5'b00101, "after a second LOAD cycle");

    // Reset clears the shift register too
    shift_code(5'b11011);
    may_change = 1'b1;
    #(SCLK_PERIOD_NS / 4) RST_N = 1'b0;
    #1 expect_code(RESET_CODE, "1 ns into an asynchronous reset");
    #(SCLK_PERIOD_NS / 4) RST_N = 1'b1;
    may_change = 1'b0;
    #(SCLK_PERIOD_NS / 2);
    clock_frame(1'b0, 1'b1);
    expect_code(5'b00000, "after a LOAD cycle straight after reset");
    check_hold(0, previous_code, previous_v);
    previous_code = 0;
    $display("LOAD and reset checks done with %0d failures", failures);

    // Apply the procedure's frames
    frame = 0;
    number = 0;
    while ($fgets(line, vectors)) begin
      number++;
      if (line.len() < 2 || line.substr(0, 1) == "//") continue;
      count = $sscanf(line, "%d %d %d", code, data, load);
      if (count != 3 || code < 0 || code >= CODES || data < 0 || data > 1 || load < 0 || load > 1)
        $fatal(1, "trim bench: %s line %0d does not parse: %s", vectors_path, number, line);
      clock_frame(data[0], load[0]);
      frame++;
      if (!load) begin
        if (trim_code() !== previous_code[4:0])
          fail($sformatf("TRIM4..TRIM0 %b after shift cycle %0d of code %0d, expected %b", trim_code(), frame, code,
                         previous_code[4:0]));
        continue;
      end
      if (frame != 6) fail($sformatf("code %0d was sent in %0d cycles, not 6", code, frame));
      frame = 0;
      loads++;
      seen[code] = 1'b1;
      expect_code(code[4:0], $sformatf("after loading code %0d", code));
      check_hold(code, previous_code, previous_v);
      previous_code = code;
      $display("code %0d loaded, TRIM4..TRIM0 %b, held offset %.4f mV", code, trim_code(), previous_v * 1e3);
    end
    $fclose(vectors);
    if (frame != 0) fail($sformatf("vector file ends %0d cycles into a code", frame));
    for (int index = 0; index < CODES; index++)
      if (!seen[index]) fail($sformatf("code %0d was never loaded", index));

    $display("%0d codes loaded from %s", loads, vectors_path);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
