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
  input  logic [COUNT_BITS-1:0] count,
  input  logic                  alive
);
  localparam int KB = $clog2(K + 1);
  localparam int LB = $clog2(L + 1);
  localparam int DB = $clog2(DEAD + 1);
  localparam int TB = $clog2(W + COUNT_LATE + 1);

  logic          pherr_sync;
  logic [KB-1:0] run_low;
  logic [LB-1:0] run_high;
  logic [DB-1:0] quiet;
  logic [TB-1:0] waited;
  logic          monitoring;
  logic          run_low_done, run_high_done, count_off, count_late, stopped;

  // Retime the asynchronous lock-window flag
  sync2 u_pherr (.clk, .rst_n, .d(pherr), .q(pherr_sync));

  assign run_low_done  = !pherr_sync && (run_low  == KB'(K - 1));
  assign run_high_done =  pherr_sync && (run_high == LB'(L - 1));
  assign count_off     = count_done && monitoring &&
                         (count < COUNT_BITS'(W - 1) || count > COUNT_BITS'(W + 1));
  // A count still pending W + COUNT_LATE cycles after its start is outside W +- 1 as well
  assign count_late    = monitoring && !count_done && (waited == TB'(W + COUNT_LATE - 1));
  // DIV has stopped after DEAD cycles without a toggle of its activity flag
  assign stopped       = !alive && (quiet == DB'(DEAD - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run_low     <= '0;
      run_high    <= '0;
      quiet       <= '0;
      waited      <= '0;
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
        quiet      <= '0;
        locked     <= 1'b0;
        monitoring <= 1'b0;
      end else begin
        // Count the runs of the retimed flag
        run_low  <= pherr_sync ? '0 : (run_low_done  ? run_low  : run_low  + 1'b1);
        run_high <= pherr_sync ? (run_high_done ? run_high : run_high + 1'b1) : '0;
        quiet    <= alive ? '0 : (stopped ? quiet : quiet + 1'b1);

        // Lock only on a running DIV; lose it on PHERR, a count off W or late, or DIV stopped
        if (!locked) begin
          if (run_low_done && !stopped) locked <= 1'b1;
        end else if (run_high_done || count_off || count_late || stopped) begin
          locked   <= 1'b0;
          lost     <= 1'b1;
          run_low  <= '0;
        end

        // Check the DIV count once a window while locked
        if (count_done || count_late) monitoring <= 1'b0;
        if (locked && !count_busy && !monitoring && !count_start) begin
          count_start <= 1'b1;
          monitoring  <= 1'b1;
          waited      <= '0;
        end else if (monitoring)
          waited <= waited + 1'b1;
      end
    end
endmodule
