`timescale 1ns / 1ps

module tonebiquad_bench;

  `include "tonebiquad_counts.svh"
  // edges after the release: run and damp high, then damp low before ready
  localparam int DAMP_WINDOW = 2 + N1 + N3 / 2;
  localparam int AFTER_DAMP = 2 + N1 + N3 + (N2 - N3) / 2;
  localparam real PERIOD_NS = 1000.0;
  localparam real STEP_NS = 10.0;
  localparam real TONE_HZ = 100e3;
  localparam real INPUT_VPP = 0.1;
  localparam int BURST_CYCLES = 30;
  // over twice the run at the datasheet's counts
  localparam real LIMIT_NS = (1000 + 25 * (N1 + N2 + N3)) * PERIOD_NS;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic rst_n = 1'b0;
  logic pd = 1'b1;
  logic bias_en, run, ready, damp;
  real in_diff = 0.0;
  real hp, bp, lp;

  int failures = 0;
  int case_failures;
  string case_name;

  tonebiquad_ctrl control (
      .clk(clk),
      .rst_n(rst_n),
      .pd(pd),
      .bias_en(bias_en),
      .run(run),
      .ready(ready),
      .damp(damp)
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

  // stops low, so a stopped clock gives no edge
  always begin
    #(PERIOD_NS / 2);
    if (clock_on) clk = 1'b1;
    #(PERIOD_NS / 2);
    clk = 1'b0;
  end

  // compare by hand, since icarus 13 gives $isunknown of a concatenation as 1
  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      case_failures++;
      $display("error: %s: %s at %0.3f us", case_name, message, $realtime / 1e3);
    end
  endtask

  task automatic start_case(input string name);
    case_name = name;
    case_failures = 0;
  endtask

  task automatic end_case;
    if (case_failures == 0) $display("case %s: passed", case_name);
    else $display("case %s: failed %0d checks", case_name, case_failures);
  endtask

  task automatic check_clear(input string when);
    check(bias_en === 1'b0, $sformatf("bias_en is %b %s, expected 0", bias_en, when));
    check(run === 1'b0, $sformatf("run is %b %s, expected 0", run, when));
    check(ready === 1'b0, $sformatf("ready is %b %s, expected 0", ready, when));
    check(damp === 1'b0, $sformatf("damp is %b %s, expected 0", damp, when));
  endtask

  task automatic check_model_off(input string when);
    check(hp == 0.0 && bp == 0.0 && lp == 0.0,
          $sformatf("model outputs hp %g, bp %g, lp %g %s, expected 0", hp, bp, lp, when));
  endtask

  // call just after a release, between clock edges
  task automatic check_sequence;
    int bias_edge = -1;
    int run_edge = -1;
    int ready_edge = -1;
    int damp_edge = -1;
    int damp_fall_edge = -1;
    check_clear("before the first edge after the release");
    for (int edge_number = 1; edge_number <= 2 + N1 + N2 + 4; edge_number++) begin
      @(posedge clk);
      #1;
      check(known(bias_en) && known(run) && known(ready) && known(damp),
            $sformatf("bias_en, run, ready, damp are %b%b%b%b at edge %0d after the release", bias_en, run, ready, damp,
                      edge_number));
      if (bias_en === 1'b1 && bias_edge < 0) bias_edge = edge_number;
      if (run === 1'b1 && run_edge < 0) run_edge = edge_number;
      if (ready === 1'b1 && ready_edge < 0) ready_edge = edge_number;
      if (damp === 1'b1 && damp_edge < 0) damp_edge = edge_number;
      if (damp === 1'b0 && damp_edge > 0 && damp_fall_edge < 0) damp_fall_edge = edge_number;
      if (bias_edge > 0) check(bias_en === 1'b1, $sformatf("bias_en fell at edge %0d", edge_number));
      if (run_edge > 0) check(run === 1'b1, $sformatf("run fell at edge %0d", edge_number));
      if (ready_edge > 0) check(ready === 1'b1, $sformatf("ready fell at edge %0d", edge_number));
      if (damp_fall_edge > 0) check(damp === 1'b0, $sformatf("damp rose again at edge %0d", edge_number));
    end
    check(bias_edge == 2, $sformatf("bias_en rose at edge %0d after the release, expected 2", bias_edge));
    check(run_edge > 0 && run_edge - bias_edge == N1,
          $sformatf("run rose at edge %0d, bias_en at %0d, expected %0d cycles apart", run_edge, bias_edge, N1));
    check(ready_edge > 0 && ready_edge - run_edge == N2,
          $sformatf("ready rose at edge %0d, run at %0d, expected %0d cycles apart", ready_edge, run_edge, N2));
    check(damp_edge > 0 && damp_edge == bias_edge,
          $sformatf("damp rose at edge %0d, bias_en at %0d, expected the same edge", damp_edge, bias_edge));
    check(damp_fall_edge > 0 && damp_fall_edge - run_edge == N3,
          $sformatf("damp fell at edge %0d, run rose at %0d, expected %0d cycles apart", damp_fall_edge, run_edge, N3));
  endtask

  // between clock edges
  task automatic middle_of_period;
    @(posedge clk);
    #(PERIOD_NS * 0.3);
  endtask

  // a fresh release, then to the middle of the period after the given edge
  task automatic release_to(input int edge_number);
    middle_of_period();
    pd = 1'b1;
    #(2 * PERIOD_NS);
    check_clear("with pd high");
    pd = 1'b0;
    repeat (edge_number) @(posedge clk);
    #(PERIOD_NS * 0.3);
  endtask

  task automatic check_damp_window;
    check(bias_en === 1'b1 && run === 1'b1 && ready === 1'b0 && damp === 1'b1,
          $sformatf("bias_en, run, ready, damp are %b%b%b%b, expected 1101 in the damp window", bias_en, run, ready,
                    damp));
  endtask

  task automatic hold_clear(input string what);
    repeat (N1 + N3 + 4) begin
      @(posedge clk);
      #1;
      check_clear($sformatf("while %s is held", what));
    end
    #(PERIOD_NS * 0.2);
  endtask

  task automatic burst(output real gain);
    real top, bottom, start;
    int steps;
    steps = $rtoi(BURST_CYCLES / TONE_HZ * 1e9 / STEP_NS);
    top = -1e9;
    bottom = 1e9;
    start = $realtime;
    for (int step = 0; step < steps; step++) begin
      in_diff = INPUT_VPP / 2 * $sin(2.0 * 3.14159265358979 * TONE_HZ * ($realtime - start) * 1e-9);
      #(STEP_NS);
      // the last two cycles, where the ring-up has settled to well under 1 %
      if (step >= steps - $rtoi(2 / TONE_HZ * 1e9 / STEP_NS)) begin
        if (bp > top) top = bp;
        if (bp < bottom) bottom = bp;
      end
    end
    in_diff = 0.0;
    gain = (top - bottom) / INPUT_VPP;
  endtask

  initial begin
    real gain;

    start_case("rtl defaults");
    check(control.N1 == N1 && control.N2 == N2 && control.N3 == N3,
          $sformatf("the rtl's N1, N2, N3 are %0d, %0d, %0d, expected %0d, %0d, %0d", control.N1, control.N2, control.N3,
                    N1, N2, N3));
    end_case();

    start_case("power-down release");
    #(2.2 * PERIOD_NS);
    check_clear("in reset");
    rst_n = 1'b1;
    #(3 * PERIOD_NS);
    check_clear("with pd high");
    check_model_off("with pd high");
    pd = 1'b0;
    check_sequence();
    end_case();

    start_case("band-pass amplitude");
    check(ready === 1'b1, "ready is not high before the burst");
    burst(gain);
    $display("note: band-pass output %0.3f Vpp for %0.3f Vpp in, %0.3f times", gain * INPUT_VPP, INPUT_VPP, gain);
    check(gain >= 9.0 && gain <= 11.0, $sformatf("band-pass gain %0.3f, expected 9 to 11", gain));
    end_case();

    start_case("pd with the clock stopped");
    middle_of_period();
    clock_on = 1'b0;
    #(3 * PERIOD_NS);
    check(bias_en === 1'b1 && run === 1'b1 && ready === 1'b1, "not ready when the clock stopped");
    pd = 1'b1;
    #1;
    check_clear("1 ns after pd rose with the clock stopped");
    #(STEP_NS * 2);
    check_model_off("after pd rose with the clock stopped");
    #(2 * PERIOD_NS);
    pd = 1'b0;
    #(5 * PERIOD_NS);
    check_clear("after pd fell with the clock stopped");
    clock_on = 1'b1;
    check_sequence();
    end_case();

    start_case("pd with the clock stopped in the damp window");
    release_to(DAMP_WINDOW);
    clock_on = 1'b0;
    #(3 * PERIOD_NS);
    check_damp_window();
    pd = 1'b1;
    #1;
    check_clear("1 ns after pd rose with the clock stopped");
    #(2 * PERIOD_NS);
    pd = 1'b0;
    #(5 * PERIOD_NS);
    check_clear("after pd fell with the clock stopped");
    clock_on = 1'b1;
    check_sequence();
    end_case();

    start_case("pd shorter than a clock period");
    middle_of_period();
    pd = 1'b1;
    #1;
    check_clear("1 ns into the pd pulse");
    #(PERIOD_NS * 0.2);
    pd = 1'b0;
    check_sequence();
    end_case();

    start_case("pd shorter than a clock period in the damp window");
    release_to(DAMP_WINDOW);
    check_damp_window();
    pd = 1'b1;
    #1;
    check_clear("1 ns into the pd pulse");
    #(PERIOD_NS * 0.2);
    pd = 1'b0;
    check_sequence();
    end_case();

    start_case("pd during N1");
    release_to(2 + N1 / 2);
    check(bias_en === 1'b1 && run === 1'b0 && damp === 1'b1,
          $sformatf("bias_en, run, damp are %b%b%b, expected 101 during N1", bias_en, run, damp));
    pd = 1'b1;
    #1;
    check_clear("1 ns after pd rose during N1");
    hold_clear("pd");
    pd = 1'b0;
    check_sequence();
    end_case();

    start_case("pd in the damp window");
    release_to(DAMP_WINDOW);
    check_damp_window();
    pd = 1'b1;
    #1;
    check_clear("1 ns after pd rose in the damp window");
    hold_clear("pd");
    pd = 1'b0;
    check_sequence();
    end_case();

    start_case("pd after the damp window");
    release_to(AFTER_DAMP);
    // with N3 equal to N2 damp falls as ready rises
    check(run === 1'b1 && damp === 1'b0 && ready === (N3 == N2),
          $sformatf("run, ready, damp are %b%b%b after the damp window", run, ready, damp));
    pd = 1'b1;
    #1;
    check_clear("1 ns after pd rose after the damp window");
    hold_clear("pd");
    pd = 1'b0;
    check_sequence();
    end_case();

    start_case("rst_n low");
    middle_of_period();
    rst_n = 1'b0;
    #1;
    check_clear("1 ns after rst_n fell");
    hold_clear("rst_n low with pd low");
    rst_n = 1'b1;
    check_sequence();
    end_case();

    start_case("rst_n low in the damp window");
    release_to(DAMP_WINDOW);
    check_damp_window();
    rst_n = 1'b0;
    #1;
    check_clear("1 ns after rst_n fell in the damp window");
    hold_clear("rst_n low with pd low");
    rst_n = 1'b1;
    check_sequence();
    end_case();

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(LIMIT_NS);
    $fatal(1, "the bench did not finish within %0.1f ms", LIMIT_NS / 1e6);
  end

endmodule
