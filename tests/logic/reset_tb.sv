// Reset test of the PLL control logic
`timescale 1ns / 1ps
module reset_tb;
  logic       ref_clk = 1'b0, div = 1'b0, pherr = 1'b0, rst_n = 1'b1, standby = 1'b0;
  logic       wr_en = 1'b0;
  logic [1:0] addr = 2'd0;
  logic [7:0] wdata = 8'd0;
  logic [7:0] rdata;
  logic [3:0] band;
  logic [1:0] pump;
  logic [4:0] n;
  logic       vco_en, cp_en, div_rstn, vc_set, c1_iso;
  bit         div_running;
  int         unknowns = 0, pre_reset;
  string      scenario;

  pll_ctrl dut (.*);

  always #10 ref_clk = ~ref_clk;

  // Run DIV at 137 MHz, the fastest a search can meet, unrelated to REF
  initial begin
    div_running = $test$plusargs("div_running");
    scenario    = div_running ? "div_running" : "div_stopped";
    if (div_running) begin
      #1.3;
      forever #3.65 div = ~div;
    end
  end

  // Count every output bit that is X or Z, at each register address
  task automatic unknown_bits(output int found);
    found = 0;
    for (int a = 0; a < 4; a++) begin
      addr = 2'(a);
      #0.1;
      found += $countbits(rdata, 1'bx, 1'bz);
    end
    found += $countbits({band, pump, n, vco_en, cp_en, div_rstn, vc_set, c1_iso}, 1'bx, 1'bz);
  endtask

  task automatic count_unknowns(input string when);
    int found;
    unknown_bits(found);
    $display("reset test %s, %s: %0d unknown output bits", scenario, when, found);
    unknowns += found;
  endtask

  initial begin
    $display("reset test %s: running without reset for 3 cycles", scenario);
    repeat (3) @(posedge ref_clk);

    // Refuse to judge if the outputs before reset are not unknown: the test could not see one
    #1 unknown_bits(pre_reset);
    if (pre_reset == 0) begin
      $display("reset test %s: no unknown output before reset, so the test cannot see one", scenario);
      $fatal(1);
    end
    $display("reset test %s: %0d unknown output bits before reset, as expected", scenario, pre_reset);
    #2 rst_n = 1'b0;
    #1 count_unknowns("in reset, asynchronously");
    repeat (4) @(posedge ref_clk);
    #1 count_unknowns("in reset after 4 cycles");
    #2 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    #1 count_unknowns("3 cycles after release");
    repeat (200) @(posedge ref_clk);
    #1 count_unknowns("200 cycles after release");
    $display("reset_unknowns_%s = %0d", scenario, unknowns);
    $finish;
  end
endmodule
