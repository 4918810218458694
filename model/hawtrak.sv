// Hawtrak track-and-hold model

`timescale 1ns / 1ps

module hawtrak #(
  parameter string PARAMS_PLUSARG = "params",
  parameter int READY_EDGES = 4
) (
  input  real  VDD,
  input  real  VSS,
  input  real  VCM,
  input  real  INP,
  input  real  INN,
  output real  OUTP,
  output real  OUTN,
  input  logic P1,
  input  logic P1E,
  input  logic P2,
  input  logic TRIM0,
  input  logic TRIM1,
  input  logic TRIM2,
  input  logic TRIM3,
  input  logic TRIM4,
  input  logic PD,
  output logic RDY
);

  localparam real STEP_NS = 0.05;
  localparam int NAMES = 8;
  localparam real SUPPLY_GOOD_V = 1.6;

  real offset_mid_v, trim_step_v, gain, delay_s, slew_v_per_s, tau_s, ota_noise_v, ktc_noise_v;

  integer noise_on = 0;
  integer seed = 1;

  real sample_v = 0.0;
  real target_v = 0.0;
  real hold_start_ns = 0.0;
  real held_v = 0.0;
  logic [4:0] code;
  int edges = 0;
  logic parked;

  // Noise source

  function automatic real uniform_open();
    integer word;
    word = $random(seed);
    return ((word & 32'h7fffffff) + 0.5) / 2147483648.0;
  endfunction

  function automatic real gaussian(input real rms);
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform_open()));
    angle = 2.0 * 3.14159265358979 * uniform_open();
    return rms * radius * $cos(angle);
  endfunction

  // Parameter file

  function automatic string trimmed(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t" || text[first] == "\r" || text[first] == "\n"))
      first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\r" || text[last] == "\n"))
      last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic string index_name(input int index);
    case (index)
      0: return "offset_mid_v";
      1: return "trim_step_v";
      2: return "gain";
      3: return "delay_s";
      4: return "slew_v_per_s";
      5: return "tau_s";
      6: return "ota_noise_v";
      default: return "ktc_noise_v";
    endcase
  endfunction

  function automatic int name_index(input string name);
    for (int index = 0; index < NAMES; index++)
      if (name == index_name(index)) return index;
    return -1;
  endfunction

  task automatic read_params();
    string path, line, body, name, text, rest;
    integer file, number, equals, count, index;
    real value;
    real values[NAMES];
    int seen[NAMES];

    if (!$value$plusargs({PARAMS_PLUSARG, "=%s"}, path))
      $fatal(1, "hawtrak model: no parameter file given (+%s=FILE)", PARAMS_PLUSARG);
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "hawtrak model: cannot open parameter file %s", path);
    for (index = 0; index < NAMES; index++) seen[index] = 0;

    number = 0;
    while ($fgets(line, file)) begin
      number++;

      // Strip the comment
      body = line;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) body = "";
          else body = line.substr(0, i - 1);
          break;
        end
      body = trimmed(body);
      if (body.len() == 0) continue;

      // Split at the equals sign
      equals = -1;
      for (int i = 0; i < body.len(); i++)
        if (body[i] == "=") begin
          equals = i;
          break;
        end
      if (equals <= 0 || equals == body.len() - 1)
        $fatal(1, "hawtrak model: %s line %0d does not parse: %s", path, number, body);
      name = trimmed(body.substr(0, equals - 1));
      text = trimmed(body.substr(equals + 1, body.len() - 1));

      // Read the name and the value
      index = name_index(name);
      if (index < 0)
        $fatal(1, "hawtrak model: %s line %0d gives an unknown name: %s", path, number, name);
      if (seen[index])
        $fatal(1, "hawtrak model: %s line %0d repeats %s", path, number, name);
      rest = "";
      count = $sscanf(text, "%g%s", value, rest);
      if (count != 1 || value != value || value - value != 0.0)
        $fatal(1, "hawtrak model: %s line %0d holds no finite value: %s", path, number, body);
      values[index] = value;
      seen[index] = 1;
    end
    $fclose(file);

    for (index = 0; index < NAMES; index++)
      if (!seen[index])
        $fatal(1, "hawtrak model: %s gives no %s", path, index_name(index));

    offset_mid_v = values[0];
    trim_step_v  = values[1];
    gain         = values[2];
    delay_s      = values[3];
    slew_v_per_s = values[4];
    tau_s        = values[5];
    ota_noise_v  = values[6];
    ktc_noise_v  = values[7];

    // Check the ranges
    if (gain <= 0.0) $fatal(1, "hawtrak model: %s gives gain %g, not above 0", path, gain);
    if (delay_s < 0.0) $fatal(1, "hawtrak model: %s gives a negative delay_s", path);
    if (slew_v_per_s <= 0.0) $fatal(1, "hawtrak model: %s gives slew_v_per_s %g, not above 0", path, slew_v_per_s);
    if (tau_s <= 0.0) $fatal(1, "hawtrak model: %s gives tau_s %g, not above 0", path, tau_s);
    if (ota_noise_v < 0.0 || ktc_noise_v < 0.0) $fatal(1, "hawtrak model: %s gives a negative noise", path);
  endtask

  initial begin
    read_params();
    if (!$value$plusargs("noise=%d", noise_on)) noise_on = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
  end

  function automatic real trim_offset();
    code = {TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};
    if ((^code) === 1'bx) begin
      $display("hawtrak model: TRIM4..TRIM0 read %b at %.3f ns, output set to nan", code, $realtime);
      return 0.0 / 0.0;
    end
    return offset_mid_v + trim_step_v * (code - 15.5);
  endfunction

  // Hold waveform

  real sign, start_v, slew_end_s, decay, moving_s, residual_v;
  integer settling;

  task automatic plan_hold();
    real linear_v;
    sign = (target_v < 0.0) ? -1.0 : 1.0;
    linear_v = slew_v_per_s * tau_s;
    if (sign * target_v > linear_v) begin
      slew_end_s = (sign * target_v - linear_v) / slew_v_per_s;
      start_v = sign * linear_v;
    end else begin
      slew_end_s = 0.0;
      start_v = target_v;
    end
    decay = $exp(-STEP_NS * 1e-9 / tau_s);
    settling = 0;
  endtask

  task automatic exact_hold(input real elapsed_s);
    moving_s = elapsed_s - delay_s;
    if (moving_s <= 0.0) held_v = 0.0;
    else if (moving_s <= slew_end_s) held_v = sign * slew_v_per_s * moving_s;
    else held_v = target_v - start_v * $exp(-(moving_s - slew_end_s) / tau_s);
  endtask

  // Ready sequence
  // RDY rises at the READY_EDGES-th P1 rising edge with the supply good and PD low,
  // and falls at once when either fails. While parked the outputs sit at VCM.
  function automatic bit powered();
    return VDD - VSS >= SUPPLY_GOOD_V && PD === 1'b0;
  endfunction

  always @(VDD, VSS, PD)
    if (!powered()) edges = 0;

  always @(posedge P1)
    if (powered() && edges < READY_EDGES) edges++;

  // The supply and PD are spelt out here, since an assign does not see inside a function.
  assign RDY = (VDD - VSS >= SUPPLY_GOOD_V && PD === 1'b0 && edges >= READY_EDGES) ? 1'b1 : 1'b0;
  assign parked = !RDY;

  always @(posedge parked) held_v = 0.0;

  // Sample at the end of P1E
  always @(negedge P1E)
    if (!parked) begin
      sample_v = INP - INN;
      if (noise_on) sample_v += gaussian(ktc_noise_v);
    end

  // Reset in track
  always @(posedge P1) held_v = 0.0;

  // Hold from the rising edge of P2
  always @(posedge P2) begin : hold
    if (parked) disable hold;
    hold_start_ns = $realtime;
    target_v = gain * (sample_v + trim_offset());
    if (noise_on) target_v += gaussian(ota_noise_v);
    plan_hold();

    // Step the settling residual by a constant factor, because a call per step is slow in vvp.
    moving_s = -delay_s;
    while (P2 === 1'b1 && P1 !== 1'b1 && !parked) begin
      if (moving_s <= 0.0) held_v = 0.0;
      else if (moving_s <= slew_end_s) held_v = sign * slew_v_per_s * moving_s;
      else begin
        if (settling) residual_v = residual_v * decay;
        else residual_v = start_v * $exp(-(moving_s - slew_end_s) / tau_s);
        settling = 1;
        held_v = target_v - residual_v;
      end
      #(STEP_NS);
      moving_s = moving_s + STEP_NS * 1e-9;
    end
  end

  // Keep the value reached at the end of P2
  always @(negedge P2)
    if (P1 !== 1'b1 && !parked) exact_hold(($realtime - hold_start_ns) * 1e-9);

  assign OUTP = VCM + 0.5 * held_v;
  assign OUTN = VCM - 0.5 * held_v;

endmodule
