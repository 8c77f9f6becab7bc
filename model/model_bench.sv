`timescale 1ns / 1ps

module model_bench #(
    parameter real STEP_S = 10e-9,
    parameter int INSTANCES = 2
) ();

  localparam real TWO_PI = 6.283185307179586;

  typedef enum {RESPONSE, THD, WAKE} shape_t;
  string mode, path;
  shape_t shape;
  real bias_at_s, run_at_s, release_s, start_s, record_s, stop_s, frequency_hz;
  logic bias_en, run, damp;
  logic timed_bias, timed_run;
  logic clock, reset_n, power_down, control_bias, control_run, control_damp;
  real drive[INSTANCES], hp[INSTANCES], bp[INSTANCES], lp[INSTANCES];
  bit awake[INSTANCES];

  function automatic real plusarg(input string name, input real otherwise);
    string text, rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) return otherwise;
    if ($sscanf(text, "%g%s", value, rest) != 1) $fatal(1, "model_bench: +%s=%s is not a number", name, text);
    return value;
  endfunction

  // settings
  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_bench: no +mode=response|thd|wake");
    if (mode == "response") shape = RESPONSE;
    else if (mode == "thd") shape = THD;
    else if (mode == "wake") shape = WAKE;
    else $fatal(1, "model_bench: unknown mode %s", mode);
    if (!$value$plusargs("out=%s", path)) $fatal(1, "model_bench: no +out=FILE");
    bias_at_s = plusarg("bias_at", 1e-6);
    run_at_s = plusarg("run_at", 9e-6);
    release_s = plusarg("release", 0.0);
    start_s = plusarg("start", 0.0);
    record_s = plusarg("record", 0.0);
    stop_s = plusarg("stop", -1.0);
    frequency_hz = plusarg("frequency", 0.0);
    if (stop_s <= record_s) $fatal(1, "model_bench: +stop must follow +record");
    if (bias_at_s <= 0.0 || run_at_s <= 0.0) $fatal(1, "model_bench: +bias_at and +run_at must be after time 0");
    if (release_s != 0.0 && release_s < 2e-6) $fatal(1, "model_bench: +release must follow the reset at 1 us");
    if (shape == THD && frequency_hz <= 0.0) $fatal(1, "model_bench: thd needs +frequency");
  end

  // power sequence, in either order
  initial begin
    timed_bias = 1'b0;
    #0;
    #(bias_at_s * 1e9) timed_bias = 1'b1;
  end

  initial begin
    timed_run = 1'b0;
    #0;
    #(run_at_s * 1e9) timed_run = 1'b1;
  end

  // or the control logic, with the wakeup bench's clock, reset and power-down release,
  // each edge at the middle of that bench's 5 ns ramp
  tonebiquad_ctrl control (
      .clk(clock),
      .rst_n(reset_n),
      .pd(power_down),
      .bias_en(control_bias),
      .run(control_run),
      .ready(),
      .damp(control_damp)
  );

  initial begin
    clock = 1'b0;
    #502.5;
    forever begin
      clock = 1'b1;
      #500 clock = 1'b0;
      #500;
    end
  end

  initial begin
    reset_n = 1'b0;
    power_down = 1'b1;
    #0;
    #1002.5 reset_n = 1'b1;
    if (release_s > 0.0) #(release_s * 1e9 + 2.5 - 1002.5) power_down = 1'b0;
  end

  assign bias_en = release_s > 0.0 ? control_bias : timed_bias;
  assign run = release_s > 0.0 ? control_run : timed_run;
  // the timed sequence holds the start damping off, as the benches that tie DAMP low
  assign damp = release_s > 0.0 ? control_damp : 1'b0;

  // filters, each with its own amplitude
  for (genvar index = 0; index < INSTANCES; index++) begin : filter
    real in_diff, amplitude, hp_out, bp_out, lp_out;

    tonebiquad_model #(.STEP_S(STEP_S)) model (
        .bias_en(bias_en),
        .run(run),
        .damp(damp),
        .in_diff(in_diff),
        .hp(hp_out),
        .bp(bp_out),
        .lp(lp_out)
    );

    always @(posedge model.awake) $display("awake %0d %.9e", index, $realtime * 1e-9);

    // drive and sample half a step after the model
    initial begin
      real now_s;
      amplitude = plusarg($sformatf("amplitude%0d", index), 0.0);
      in_diff = 0.0;
      #(STEP_S * 0.5e9);
      forever begin
        now_s = $realtime * 1e-9;
        if (shape == RESPONSE) in_diff = now_s >= start_s ? amplitude : 0.0;
        else if (shape == THD) in_diff = amplitude * $sin(TWO_PI * frequency_hz * now_s);
        else in_diff = amplitude;
        drive[index] = in_diff;
        hp[index] = hp_out;
        bp[index] = bp_out;
        lp[index] = lp_out;
        awake[index] = model.awake;
        #(STEP_S * 1e9);
      end
    end
  end

  // record a quarter step later
  initial begin
    int file;
    real now_s;
    #0;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_bench: cannot write %s", path);
    $fwrite(file, "time");
    for (int index = 0; index < INSTANCES; index++)
      $fwrite(file, " in%0d hp%0d bp%0d lp%0d awake%0d", index, index, index, index, index);
    $fwrite(file, "\n");
    #(STEP_S * 0.75e9);
    forever begin
      now_s = $realtime * 1e-9 - STEP_S * 0.25;
      if (now_s >= stop_s) begin
        $fclose(file);
        $finish;
      end
      if (now_s >= record_s) begin
        $fwrite(file, "%.9e", now_s);
        for (int index = 0; index < INSTANCES; index++)
          $fwrite(file, " %.12e %.12e %.12e %.12e %0d", drive[index], hp[index], bp[index], lp[index],
                  awake[index]);
        $fwrite(file, "\n");
      end
      #(STEP_S * 1e9);
    end
  end

endmodule
