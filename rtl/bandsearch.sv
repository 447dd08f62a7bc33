// Band search
`timescale 1ns / 1ps
module bandsearch
  import ctrl_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  abort,
  input  logic                  load,
  input  logic [3:0]            load_code,
  input  logic                  exclude,
  input  logic                  forgive,
  output logic [3:0]            band,
  output logic                  found,
  output logic                  failed,
  output logic                  count_start,
  input  logic                  count_done,
  input  logic [COUNT_BITS-1:0] count,
  input  logic                  alive
);
  localparam int SB = $clog2(SETTLE + 1);
  localparam int DB = $clog2(DEAD + 1);
  localparam logic [COUNT_BITS-1:0] TARGET  = COUNT_BITS'(W);
  localparam logic [COUNT_BITS-1:0] BARRED  = COUNT_BITS'(W + FAIL_TOL + 1);

  typedef enum logic [2:0] {IDLE, TRY, SETTLING, COUNTING, JUDGE} state_t;
  state_t state;

  // Steps 0..3 try bits 3..0; step 4 counts the kept code, step 5 the next slower one
  logic [2:0]            step;
  logic [3:0]            code;
  logic [15:0]           excluded;
  logic [SB-1:0]         settle;
  logic [DB-1:0]         quiet;
  logic [COUNT_BITS-1:0] result, error_low, error;

  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] c);
    return (c >= TARGET) ? c - TARGET : TARGET - c;
  endfunction

  assign error = distance(result);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      step        <= '0;
      code        <= '0;
      band        <= '0;
      excluded    <= '0;
      settle      <= '0;
      quiet       <= '0;
      result      <= '0;
      error_low   <= '0;
      found       <= 1'b0;
      failed      <= 1'b0;
      count_start <= 1'b0;
    end else begin
      count_start <= 1'b0;
      found       <= 1'b0;
      failed      <= 1'b0;

      // Keep the exclusions: only a new N forgives a code
      if (forgive)      excluded       <= '0;
      else if (exclude) excluded[band] <= 1'b1;

      // Start afresh from any state
      if (start) begin
        step  <= '0;
        code  <= '0;
        band  <= 4'b1000;
        state <= TRY;
      end else if (abort)
        state <= IDLE;
      else if (load) begin
        band  <= load_code;
        state <= IDLE;
      end else
        case (state)
          IDLE: ;

          // Skip an excluded code without counting it
          TRY:
            if (excluded[band]) begin
              result <= BARRED;
              state  <= JUDGE;
            end else begin
              settle <= SB'(SETTLE - 1);
              state  <= SETTLING;
            end

          SETTLING:
            if (settle == '0) begin
              count_start <= 1'b1;
              quiet       <= '0;
              state       <= COUNTING;
            end else
              settle <= settle - 1'b1;

          // Call the ring dead after DEAD cycles without a DIV toggle
          COUNTING:
            if (count_done) begin
              result <= count;
              state  <= JUDGE;
            end else if (alive)
              quiet <= '0;
            else if (quiet == DB'(DEAD - 1)) begin
              failed <= 1'b1;
              state  <= IDLE;
            end else
              quiet <= quiet + 1'b1;

          JUDGE: begin
            state <= TRY;
            case (step)
              3'd0, 3'd1, 3'd2, 3'd3: begin
                // Keep a trial that runs at or above the target; step 3 moves on to the kept code
                if (result >= TARGET) code <= band;
                band <= (result >= TARGET ? band : code) | (4'b1000 >> (step + 1'b1));
                step <= step + 1'b1;
              end
              3'd4: begin
                error_low <= error;
                if (code == 4'd15) begin
                  if (error > COUNT_BITS'(FAIL_TOL)) failed <= 1'b1;
                  else                               found  <= 1'b1;
                  state <= IDLE;
                end else begin
                  band <= code + 1'b1;
                  step <= 3'd5;
                end
              end
              default: begin
                // Take the slower code only when strictly nearer; a tie keeps the faster
                if (error < error_low) begin
                  if (error > COUNT_BITS'(FAIL_TOL)) failed <= 1'b1;
                  else                               found  <= 1'b1;
                end else begin
                  band <= code;
                  if (error_low > COUNT_BITS'(FAIL_TOL)) failed <= 1'b1;
                  else                                   found  <= 1'b1;
                end
                state <= IDLE;
              end
            endcase
          end

          default:
            state <= IDLE;
        endcase
    end
endmodule
