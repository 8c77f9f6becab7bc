`timescale 1ns / 1ps

module tonebiquad_model #(
    parameter real STEP_S = 10e-9
) (
    input  logic bias_en,
    input  logic run,
    input  logic damp,
    input  real  in_diff,
    output real  hp,
    output real  bp,
    output real  lp
);

  localparam real TWO_PI = 6.283185307179586;
  localparam int HISTORY = 64;
  localparam int BAND = 0;
  localparam int LOW = 1;

  real unity_band_hz, unity_low_hz;
  real excess_band_s, excess_low_s;
  real weight_input, weight_band, weight_low, weight_damp;
  real offset_summer_v, offset_input_v, offset_band_v, offset_low_v;
  real cell_k2_per_v, cell_k3_per_v2, cell_k4_per_v3, cell_k5_per_v4;
  real limit_hp_v, limit_bp_v, limit_lp_v;
  real startup_s;

  // parameter file
  function automatic bit blank(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && blank(text[first])) first++;
    while (last >= first && blank(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  localparam int COUNT = 20;
  string names[0:COUNT-1];

  task automatic name_parameters;
    names = '{"unity_band_hz", "unity_low_hz", "excess_band_s", "excess_low_s", "weight_input",
              "weight_band", "weight_low", "weight_damp", "offset_summer_v", "offset_input_v",
              "offset_band_v", "offset_low_v", "cell_k2_per_v", "cell_k3_per_v2", "cell_k4_per_v3",
              "cell_k5_per_v4", "limit_hp_v", "limit_bp_v", "limit_lp_v", "startup_s"};
  endtask

  task automatic set_parameter(input string name, input real value, output int index);
    index = -1;
    foreach (names[position]) if (names[position] == name) index = position;
    case (index)
      0: unity_band_hz = value;
      1: unity_low_hz = value;
      2: excess_band_s = value;
      3: excess_low_s = value;
      4: weight_input = value;
      5: weight_band = value;
      6: weight_low = value;
      7: weight_damp = value;
      8: offset_summer_v = value;
      9: offset_input_v = value;
      10: offset_band_v = value;
      11: offset_low_v = value;
      12: cell_k2_per_v = value;
      13: cell_k3_per_v2 = value;
      14: cell_k4_per_v3 = value;
      15: cell_k5_per_v4 = value;
      16: limit_hp_v = value;
      17: limit_bp_v = value;
      18: limit_lp_v = value;
      19: startup_s = value;
      default: ;
    endcase
  endtask

  initial begin
    string path, text, name, rest, missing;
    int file, line_number, equals, index;
    real value;
    bit [COUNT-1:0] given;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "tonebiquad_model: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tonebiquad_model: cannot open %s", path);

    name_parameters();
    given = '0;
    line_number = 0;
    while ($fgets(text, file)) begin
      line_number++;
      text = trim(text);
      if (text.len() > 0 && text[0] != "#" && text[0] != "*") begin
        equals = -1;
        for (int position = 0; position < text.len() && equals < 0; position++)
          if (text[position] == "=") equals = position;
        if (equals < 1) $fatal(1, "%s:%0d: not a line of name = value: %s", path, line_number, text);
        name = trim(text.substr(0, equals - 1));
        text = trim(text.substr(equals + 1, text.len() - 1));
        if (text.len() == 0 || $sscanf(text, "%g%s", value, rest) != 1)
          $fatal(1, "%s:%0d: %s has no number: %s", path, line_number, name, text);
        if (value != value || value - value != 0.0)
          $fatal(1, "%s:%0d: %s is not finite", path, line_number, name);

        set_parameter(name, value, index);
        if (index < 0) $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);
        if (given[index]) $fatal(1, "%s:%0d: %s given twice", path, line_number, name);
        given[index] = 1'b1;
      end
    end
    $fclose(file);

    missing = "";
    foreach (names[position]) if (!given[position]) missing = {missing, " ", names[position]};
    if (missing.len() > 0) $fatal(1, "%s: missing%s", path, missing);

    if (unity_band_hz <= 0.0 || unity_low_hz <= 0.0)
      $fatal(1, "%s: unity_band_hz and unity_low_hz must be positive", path);
    // a step near 1/(2 pi unity) detunes and damps the loop, so refuse it
    if (TWO_PI * unity_band_hz * STEP_S > 0.05 || TWO_PI * unity_low_hz * STEP_S > 0.05)
      $fatal(1, "%s: a step of %g s is too long for the unity-gain frequencies", path, STEP_S);
    // a delay line cannot lead, so a negative excess phase is refused
    if (excess_band_s < 0.0 || excess_low_s < 0.0)
      $fatal(1, "%s: excess_band_s and excess_low_s must not be negative", path);
    if (excess_band_s / STEP_S > HISTORY - 3 || excess_low_s / STEP_S > HISTORY - 3)
      $fatal(1, "%s: an excess delay is longer than %0d steps", path, HISTORY - 3);
    if (startup_s < 0.0) $fatal(1, "%s: startup_s must not be negative", path);
    if (limit_hp_v <= 0.0 || limit_bp_v <= 0.0 || limit_lp_v <= 0.0)
      $fatal(1, "%s: limit_hp_v, limit_bp_v and limit_lp_v must be positive", path);
    // the summer inverts the cell up to each limit, so the cell must rise that far
    for (int point = -8; point <= 8; point++)
      if (czarnul_slope(point / 8.0 * limit_hp_v) <= 0.1)
        $fatal(1, "%s: the cell's curve turns back within the summer's limit of %g V", path, limit_hp_v);
  end

  // czarnul cell, current over its conductance
  function automatic real czarnul(input real v);
    return v * (1.0 + v * (cell_k2_per_v + v * (cell_k3_per_v2 + v * (cell_k4_per_v3 + v * cell_k5_per_v4))));
  endfunction

  function automatic real czarnul_slope(input real v);
    return 1.0 + v * (2.0 * cell_k2_per_v + v * (3.0 * cell_k3_per_v2 + v * (4.0 * cell_k4_per_v3 + v * 5.0 * cell_k5_per_v4)));
  endfunction

  // the g6 cells in the summer's feedback, two newton steps from the last step's answer
  function automatic real czarnul_inverse(input real current, input real guess, input real limit);
    real v;
    v = clip(guess, limit);
    for (int step = 0; step < 2; step++) v = clip(v - (czarnul(v) - current) / czarnul_slope(v), limit);
    return v;
  endfunction

  function automatic real clip(input real v, input real limit);
    return v > limit ? limit : (v < -limit ? -limit : v);
  endfunction

  // excess phase as delay lines
  real line[0:1][0:HISTORY-1];
  int newest;

  function automatic real delayed(input int which, input real delay_s);
    real samples, fraction, later, earlier;
    int whole;
    // truncate toward zero, so that a tap less than a step ahead extrapolates
    samples = delay_s / STEP_S;
    whole = $rtoi(samples);
    fraction = samples - whole;
    later = line[which][(newest - whole + HISTORY) % HISTORY];
    earlier = line[which][(newest - whole - 1 + HISTORY) % HISTORY];
    return later + fraction * (earlier - later);
  endfunction

  // khn loop, inverting integrators
  real band, low, summer, damping;
  real started_ns;
  logic powered, awake;

  initial begin
    band = 0.0;
    low = 0.0;
    summer = 0.0;
    newest = 0;
    foreach (line[which, age]) line[which][age] = 0.0;
    powered = 1'b0;
    awake = 1'b0;
    hp = 0.0;
    bp = 0.0;
    lp = 0.0;
  end

  always #(STEP_S * 1e9) begin
    if (bias_en === 1'b1 && run === 1'b1 && !powered) started_ns = $realtime;
    powered = bias_en === 1'b1 && run === 1'b1;

    // capacitors shorted until the op-amps start
    if (!powered || ($realtime - started_ns) * 1e-9 < startup_s) begin
      if (awake) foreach (line[which, age]) line[which][age] = 0.0;
      awake = 1'b0;
      band = 0.0;
      low = 0.0;
      summer = 0.0;
      hp = 0.0;
      bp = 0.0;
      lp = 0.0;
    end else begin
      awake = 1'b1;
      bp = offset_band_v + band;
      lp = offset_low_v + low;
      // kcl at the summer's virtual ground, offset_summer_v across its op-amp's inputs, g4 crossed,
      // the start damping's cells crossed beside it while damp is high
      damping = damp === 1'b1 ? weight_damp : 0.0;
      summer = offset_summer_v + czarnul_inverse(-weight_input * czarnul(in_diff - offset_summer_v)
                                        - (weight_band + damping) * czarnul(-bp - offset_summer_v)
                                        - weight_low * czarnul(lp - offset_summer_v) + offset_input_v,
                                        summer - offset_summer_v, limit_hp_v);
      hp = clip(summer, limit_hp_v);

      // tap half a step early and half a step late, which makes the band integrator
      // adams-bashforth and the low one trapezoidal, so that neither adds phase to the loop
      newest = (newest + 1) % HISTORY;
      line[BAND][newest] = hp;
      band = band - STEP_S * TWO_PI * unity_band_hz * czarnul(delayed(BAND, excess_band_s - STEP_S / 2) - offset_band_v);
      band = clip(offset_band_v + band, limit_bp_v) - offset_band_v;
      line[LOW][newest] = offset_band_v + band;
      low = low - STEP_S * TWO_PI * unity_low_hz * czarnul(delayed(LOW, excess_low_s + STEP_S / 2) - offset_low_v);
      low = clip(offset_low_v + low, limit_lp_v) - offset_low_v;
    end
  end

endmodule
