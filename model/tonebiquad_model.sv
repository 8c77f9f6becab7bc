`timescale 1ns / 1ps

module tonebiquad_model #(
    parameter real STEP_S = 10e-9
) (
    input  logic bias_en,
    input  logic run,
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
  real weight_input, weight_band, weight_low;
  real offset_lp_v;
  real cell_k2_per_v, cell_k3_per_v2;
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

  string names[0:10];

  task automatic name_parameters;
    names = '{"unity_band_hz", "unity_low_hz", "excess_band_s", "excess_low_s", "weight_input",
              "weight_band", "weight_low", "offset_lp_v", "cell_k2_per_v", "cell_k3_per_v2",
              "startup_s"};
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
      7: offset_lp_v = value;
      8: cell_k2_per_v = value;
      9: cell_k3_per_v2 = value;
      10: startup_s = value;
      default: ;
    endcase
  endtask

  initial begin
    string path, text, name, rest, missing;
    int file, line_number, equals, index;
    real value;
    bit [10:0] given;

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
  end

  // czarnul cell residue
  function automatic real czarnul(input real v);
    return v + cell_k2_per_v * v * v + cell_k3_per_v2 * v * v * v;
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
  real band, low, summer;
  real started_ns;
  logic powered, awake;

  initial begin
    band = 0.0;
    low = 0.0;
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
      hp = 0.0;
      bp = 0.0;
      lp = 0.0;
    end else begin
      awake = 1'b1;
      summer = -weight_input * czarnul(in_diff) + weight_band * czarnul(band) - weight_low * czarnul(low)
               + weight_low * offset_lp_v;
      hp = summer;
      bp = band;
      lp = low;

      // tap half a step early and half a step late, which makes the band integrator
      // adams-bashforth and the low one trapezoidal, so that neither adds phase to the loop
      newest = (newest + 1) % HISTORY;
      line[BAND][newest] = summer;
      band = band - STEP_S * TWO_PI * unity_band_hz * czarnul(delayed(BAND, excess_band_s - STEP_S / 2));
      line[LOW][newest] = band;
      low = low - STEP_S * TWO_PI * unity_low_hz * czarnul(delayed(LOW, excess_low_s + STEP_S / 2));
    end
  end

endmodule
