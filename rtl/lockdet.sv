// Lock detector
`timescale 1ns / 1ps
module lockdet
  import ctrl_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  enable,
  input  logic                  pherr,
  output logic                  locked,
  output logic                  lost,
  output logic                  count_start,
  input  logic                  count_busy,
  input  logic                  count_done,
  input  logic [COUNT_BITS-1:0] count
);
  localparam int KB = $clog2(K + 1);
  localparam int LB = $clog2(L + 1);

  logic          pherr_sync;
  logic [KB-1:0] run_low;
  logic [LB-1:0] run_high;
  logic          monitoring;
  logic          run_low_done, run_high_done, count_off;

  // Retime the asynchronous lock-window flag
  sync2 u_pherr (.clk, .rst_n, .d(pherr), .q(pherr_sync));

  assign run_low_done  = !pherr_sync && (run_low  == KB'(K - 1));
  assign run_high_done =  pherr_sync && (run_high == LB'(L - 1));
  assign count_off     = count_done && monitoring &&
                         (count < COUNT_BITS'(W - 1) || count > COUNT_BITS'(W + 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run_low     <= '0;
      run_high    <= '0;
      locked      <= 1'b0;
      lost        <= 1'b0;
      monitoring  <= 1'b0;
      count_start <= 1'b0;
    end else begin
      lost        <= 1'b0;
      count_start <= 1'b0;
      if (!enable) begin
        run_low    <= '0;
        run_high   <= '0;
        locked     <= 1'b0;
        monitoring <= 1'b0;
      end else begin
        // Count the runs of the retimed flag
        run_low  <= pherr_sync ? '0 : (run_low_done  ? run_low  : run_low  + 1'b1);
        run_high <= pherr_sync ? (run_high_done ? run_high : run_high + 1'b1) : '0;

        if (!locked) begin
          if (run_low_done) locked <= 1'b1;
        end else if (run_high_done || count_off) begin
          locked   <= 1'b0;
          lost     <= 1'b1;
          run_low  <= '0;
        end

        // Check the DIV count once a window while locked
        if (count_done) monitoring <= 1'b0;
        if (locked && !count_busy && !monitoring && !count_start) begin
          count_start <= 1'b1;
          monitoring  <= 1'b1;
        end
      end
    end
endmodule
