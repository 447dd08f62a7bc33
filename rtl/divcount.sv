// DIV edge counter
`timescale 1ns / 1ps
module divcount
  import ctrl_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  div,
  input  logic                  start,
  input  logic [$clog2(W+1)-1:0] span,
  input  logic                  clear,
  output logic                  busy,
  output logic                  done,
  output logic [COUNT_BITS-1:0] count,
  output logic                  alive
);
  localparam int WB = $clog2(W + 1);

  typedef enum logic [1:0] {IDLE, ARM, GATE, DRAIN} state_t;
  state_t state;
  logic   gate;
  logic   [WB-1:0] window, length;
  logic   ack, ack_seen;
  logic   activity, activity_d;

  // Count DIV edges in the DIV domain
  logic                  gate_meta, gate_sync, gate_last;
  logic [COUNT_BITS-1:0] div_count;
  logic [ACTIVITY_BIT:0] div_activity;

  // Reset asynchronously: DIV may be stopped. Release is safe because the gate is low then.
  always_ff @(posedge div or negedge rst_n)
    if (!rst_n) begin
      {gate_last, gate_sync, gate_meta} <= 3'b000;
      div_count    <= '0;
      div_activity <= '0;
    end else begin
      {gate_last, gate_sync, gate_meta} <= {gate_sync, gate_meta, gate};
      div_activity <= div_activity + 1'b1;

      // Count the edges that saw the gate open; restart at its first edge
      if (gate_sync)
        div_count <= !gate_last ? COUNT_BITS'(1)
                   : (&div_count) ? div_count : div_count + 1'b1;
    end

  // Return the handshake and activity to REF
  sync2 u_ack      (.clk, .rst_n, .d(gate_last),                  .q(ack));
  sync2 u_activity (.clk, .rst_n, .d(div_activity[ACTIVITY_BIT]), .q(activity));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) activity_d <= 1'b0;
    else        activity_d <= activity;

  assign alive = activity ^ activity_d;
  assign busy  = (state != IDLE);

  // Open the gate for the asked number of REF cycles, then wait for the DIV side to close
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= IDLE;
      gate     <= 1'b0;
      window   <= '0;
      length   <= WB'(W);
      ack_seen <= 1'b0;
      done     <= 1'b0;
      count    <= '0;
    end else begin
      done <= 1'b0;
      if (clear) begin
        state <= IDLE;
        gate  <= 1'b0;
      end else
        case (state)
          IDLE:
            if (start) begin
              state  <= ARM;
              length <= span;
            end
          ARM:
            if (!ack) begin
              state    <= GATE;
              gate     <= 1'b1;
              window   <= length - 1'b1;
              ack_seen <= 1'b0;
            end
          GATE: begin
            if (ack) ack_seen <= 1'b1;
            if (window == '0) begin
              state <= DRAIN;
              gate  <= 1'b0;
            end else
              window <= window - 1'b1;
          end
          DRAIN:
            if (ack) ack_seen <= 1'b1;
            else if (ack_seen) begin
              // The DIV side's count is static here: it moves only while the gate is seen open
              state <= IDLE;
              count <= div_count;
              done  <= 1'b1;
            end
          default:
            state <= IDLE;
        endcase
    end
endmodule
