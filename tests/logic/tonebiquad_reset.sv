`timescale 1ns / 1ps

module tonebiquad_reset;

  `include "tonebiquad_counts.svh"
  localparam real PERIOD_NS = 1000.0;
  // periods from a release past ready, and into the damp window after run
  localparam int WAKE = 2 + N1 + N2 + 6;
  localparam int DAMP_WINDOW = 2 + N1 + N3 / 2;
  localparam real LIMIT_NS = 10 * (WAKE + DAMP_WINDOW) * PERIOD_NS;
  localparam int PRINTED = 20;

  // set before time 0, as the levels stand at power-on
  logic rst_n = 1'b0;
  logic pd = 1'b1;

  // one clock runs from time 0, the other is held low until 30 us
  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic held_clk = 1'b0;
  logic held_clock_on = 1'b0;

  logic bias_en, run, ready, damp;
  logic held_bias_en, held_run, held_ready, held_damp;
  real in_diff = 0.0;
  real hp, bp, lp;

  int unknown_outputs = 0;

  tonebiquad_ctrl control (
      .clk(clk),
      .rst_n(rst_n),
      .pd(pd),
      .bias_en(bias_en),
      .run(run),
      .ready(ready),
      .damp(damp)
  );

  tonebiquad_ctrl control_held (
      .clk(held_clk),
      .rst_n(rst_n),
      .pd(pd),
      .bias_en(held_bias_en),
      .run(held_run),
      .ready(held_ready),
      .damp(held_damp)
  );

  tonebiquad_model model (
      .bias_en(bias_en),
      .run(run),
      .damp(damp),
      .in_diff(in_diff),
      .hp(hp),
      .bp(bp),
      .lp(lp)
  );

  always begin
    #(PERIOD_NS / 2);
    if (clock_on) clk = 1'b1;
    if (held_clock_on) held_clk = 1'b1;
    #(PERIOD_NS / 2);
    clk = 1'b0;
    held_clk = 1'b0;
  end

  // compare by hand, since icarus 13 gives $isunknown of a concatenation as 1
  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic count(input bit unknown, input string message);
    if (unknown) begin
      unknown_outputs++;
      if (unknown_outputs <= PRINTED) $display("error: %s at %0.3f us", message, $realtime / 1e3);
      if (unknown_outputs == PRINTED) $display("note: further unknown outputs are counted, not printed");
    end
  endtask

  task automatic check_known(input string when);
    count(!known(bias_en), $sformatf("bias_en is %b %s", bias_en, when));
    count(!known(run), $sformatf("run is %b %s", run, when));
    count(!known(ready), $sformatf("ready is %b %s", ready, when));
    count(!known(damp), $sformatf("damp is %b %s", damp, when));
    count(!known(held_bias_en), $sformatf("bias_en of the held clock's instance is %b %s", held_bias_en, when));
    count(!known(held_run), $sformatf("run of the held clock's instance is %b %s", held_run, when));
    count(!known(held_ready), $sformatf("ready of the held clock's instance is %b %s", held_ready, when));
    count(!known(held_damp), $sformatf("damp of the held clock's instance is %b %s", held_damp, when));
    // a real has no x, so not a number stands for unknown
    count(hp != hp, $sformatf("model output hp is %g %s", hp, when));
    count(bp != bp, $sformatf("model output bp is %g %s", bp, when));
    count(lp != lp, $sformatf("model output lp is %g %s", lp, when));
  endtask

  always @(posedge clk) begin
    #1;
    check_known("after a clock edge");
  end

  always @(negedge rst_n or posedge pd) begin
    #0.001;
    check_known($sformatf("1 ps after rst_n %b and pd %b", rst_n, pd));
  end

  always @(bias_en, run, ready, damp, held_bias_en, held_run, held_ready, held_damp) begin
    if ($realtime > 0) check_known("on an output change");
  end

  initial begin
    #0.001;
    check_known("at power-on with rst_n low and pd high");
    #(PERIOD_NS * 0.4);
    check_known("before the first clock edge");

    #(2.8 * PERIOD_NS);
    rst_n = 1'b1;
    #1;
    check_known("after rst_n rose with pd high");
    #(2 * PERIOD_NS);
    pd = 1'b0;
    #1;
    check_known("after pd fell");
    #(25 * PERIOD_NS);
    check_known("before the held clock starts");
    held_clock_on = 1'b1;

    // pd with the clocks running, then rst_n during N1
    #(WAKE * PERIOD_NS);
    pd = 1'b1;
    #(2 * PERIOD_NS);
    pd = 1'b0;
    #((2 + N1 / 2) * PERIOD_NS);
    rst_n = 1'b0;
    #(2 * PERIOD_NS);
    rst_n = 1'b1;

    // pd, then rst_n, then both released with the clocks stopped
    #(WAKE * PERIOD_NS);
    clock_on = 1'b0;
    held_clock_on = 1'b0;
    #(3 * PERIOD_NS);
    pd = 1'b1;
    #(2 * PERIOD_NS);
    rst_n = 1'b0;
    #(2 * PERIOD_NS);
    check_known("with the clocks stopped, rst_n low and pd high");
    rst_n = 1'b1;
    #(2 * PERIOD_NS);
    pd = 1'b0;
    #1;
    check_known("after release with the clocks stopped");
    #(5 * PERIOD_NS);
    check_known("after release with the clocks stopped");
    clock_on = 1'b1;
    held_clock_on = 1'b1;

    // pd shorter than a clock period
    #(WAKE * PERIOD_NS);
    pd = 1'b1;
    #(PERIOD_NS * 0.2);
    pd = 1'b0;

    // pd on a clock edge
    #(WAKE * PERIOD_NS);
    @(posedge clk);
    pd = 1'b1;
    #1;
    check_known("after pd rose on a clock edge");
    #(2 * PERIOD_NS);
    pd = 1'b0;

    // pd shorter than a clock period in the damp window
    #(DAMP_WINDOW * PERIOD_NS);
    pd = 1'b1;
    #(PERIOD_NS * 0.2);
    pd = 1'b0;

    // pd with the clocks stopped in the damp window
    #(DAMP_WINDOW * PERIOD_NS);
    clock_on = 1'b0;
    held_clock_on = 1'b0;
    #(3 * PERIOD_NS);
    pd = 1'b1;
    #1;
    check_known("after pd rose with the clocks stopped in the damp window");
    #(2 * PERIOD_NS);
    pd = 1'b0;
    #(2 * PERIOD_NS);
    check_known("after release with the clocks stopped");
    clock_on = 1'b1;
    held_clock_on = 1'b1;

    // rst_n on a clock edge in the damp window
    #(DAMP_WINDOW * PERIOD_NS);
    @(posedge clk);
    rst_n = 1'b0;
    #1;
    check_known("after rst_n fell on a clock edge in the damp window");
    #(2 * PERIOD_NS);
    rst_n = 1'b1;

    #(WAKE * PERIOD_NS);
    check_known("at the end");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(LIMIT_NS);
    $fatal(1, "the reset test did not finish within %0.1f ms", LIMIT_NS / 1e6);
  end

endmodule
