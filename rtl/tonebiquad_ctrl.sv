// ivlng steps in units of the precision, and with none (1 s) the logic never moves
`timescale 1ns / 1ps

module tonebiquad_ctrl #(
    parameter int N1 = 8,
    parameter int N2 = 32,
    parameter int N3 = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic bias_en,
    output logic run,
    output logic ready,
    output logic damp
);

  // stop a wrong instance at elaboration; icarus takes no format arguments here
  if (N1 < 1 || N2 < 1 || N3 < 1 || N3 > N2) begin : bad_counts
    $fatal(1, "tonebiquad_ctrl needs N1, N2 and N3 of at least 1, and N3 at most N2");
  end

  localparam int LONGEST = (N1 > N2) ? N1 : N2;
  localparam int WIDTH = (LONGEST > 1) ? $clog2(LONGEST) : 1;
  localparam logic [WIDTH-1:0] RUN_LAST = WIDTH'(N1 - 1);
  localparam logic [WIDTH-1:0] READY_LAST = WIDTH'(N2 - 1);
  localparam logic [WIDTH-1:0] DAMP_LAST = WIDTH'(N3 - 1);

  // clear without a clock, so power-down entry works with the clock stopped
  logic clear_n;
  // always_comb, so that the clear also acts at time 0, which an assign misses in Icarus
  always_comb clear_n = rst_n & ~pd;

  // release synchronizer, second stage is bias_en
  logic release_meta;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      release_meta <= 1'b0;
      bias_en      <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      bias_en      <= release_meta;
    end
  end

  // one counter times all three waits
  logic [WIDTH-1:0] count;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      count <= '0;
      run   <= 1'b0;
      ready <= 1'b0;
      damp  <= 1'b0;
    end else if (!bias_en) begin
      // rises on bias_en's edge
      damp <= release_meta;
    end else if (!ready) begin
      if (run && count == DAMP_LAST) damp <= 1'b0;
      if (count == (run ? READY_LAST : RUN_LAST)) begin
        count <= '0;
        run   <= 1'b1;
        ready <= run;
      end else begin
        count <= count + 1'b1;
      end
    end
  end

endmodule
