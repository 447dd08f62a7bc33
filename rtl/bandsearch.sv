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
  output logic [COUNT_BITS-1:0] band_count,
  output logic                  counted,
  output logic                  count_start,
  output logic [$clog2(W+1)-1:0] count_span,
  input  logic                  count_done,
  input  logic [COUNT_BITS-1:0] count,
  input  logic                  alive
);
  localparam int WB = $clog2(W + 1);
  localparam int SB = $clog2(SETTLE + 1);
  localparam int DB = $clog2(DEAD + 1);
  localparam logic [COUNT_BITS-1:0] TARGET  = COUNT_BITS'(W);
  localparam logic [COUNT_BITS-1:0] BARRED  = COUNT_BITS'(W + FAIL_TOL + 1);

  // Resolve the bands with short counts. A count over S REF cycles holds floor or ceil of
  // S*f/f_target DIV edges, so a code at or above the target always reaches S and is kept; only
  // a slower code within 1/S of the target can pass for one at it. That slip is repaired while
  // only code k + 1 can make it (k the last code at or above the target): the binary steps end
  // on k or k + 1, and a kept code that counts under W over W is compared with the next faster
  // one (step 6). A code j > k + 1 runs under 1/(1 + s) of the target, s = f(j-1)/f(j) - 1, so
  // it never slips while s >= 1/(S - 1): 6.7% at S = 16, 3.2% at 32, 1.6% at W = 64. At VC_SET
  // the drawn ring's least spacing over tt, slow and fast (model bench) is 8.3% above code 8
  // (step 0, W_FIRST = 16), 4.0% above codes 4 and 12 (step 1) and 4.5% above 2, 6, 10 and 14
  // (step 2, both W_COARSE = 32), and 3.2% above the odd codes (step 3, W): 0.8 to 1.6 points
  // to spare for the ring's drift during a search.
  function automatic logic [WB-1:0] span_of(input logic [2:0] s);
    case (s)
      3'd0:       return WB'(W_FIRST);
      3'd1, 3'd2: return WB'(W_COARSE);
      default:    return WB'(W);
    endcase
  endfunction

  function automatic logic [COUNT_BITS-1:0] target_of(input logic [2:0] s);
    return COUNT_BITS'(span_of(s));
  endfunction

  typedef enum logic [1:0] {IDLE, TRY, SETTLING, COUNTING} state_t;
  state_t state;

  // Steps 0..3 try bits 3..0 (step 3 over W); 4 counts the kept code, 5 the next slower one,
  // 6 the next faster one when the kept code runs slow over W; 7 counts a loaded code over W
  localparam logic [2:0] MEASURE = 3'd7;
  logic [2:0]            step;
  logic [3:0]            code, code_fast;
  logic [15:0]           excluded;
  logic [SB-1:0]         settle;
  logic [DB-1:0]         quiet;
  logic [COUNT_BITS-1:0] result, saved, saved_count, error, err_fast, err_slow, err_kept;
  logic [COUNT_BITS-1:0] count_fast, count_slow;
  logic                  judge, at_or_above, slower;

  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] c);
    return (c >= TARGET) ? c - TARGET : TARGET - c;
  endfunction

  // Judge a finished count, or an excluded code at once as W + FAIL_TOL + 1 (a loaded code is counted)
  assign judge       = (state == COUNTING && count_done) || (state == TRY && excluded[band] && step != MEASURE);
  assign result      = (state == TRY) ? BARRED : count;
  assign error       = distance(result);
  assign at_or_above = (result >= target_of(step));

  // Settle the pair: the slower code only when nearer by more than SLOWER_BY counts, since the
  // window holds less of a band above VC_SET than below it
  always_comb begin
    case (step)
      3'd5: begin
        err_fast   = saved;
        err_slow   = error;
        count_fast = saved_count;
        count_slow = result;
        code_fast  = code;
      end
      default: begin
        err_fast   = error;
        err_slow   = saved;
        count_fast = result;
        count_slow = saved_count;
        code_fast  = (step == 3'd4) ? code : code - 1'b1;
      end
    endcase
    slower   = ({1'b0, err_slow} + (COUNT_BITS + 1)'(SLOWER_BY)) < {1'b0, err_fast};
    err_kept = slower ? err_slow : err_fast;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      step        <= '0;
      code        <= '0;
      band        <= '0;
      excluded    <= '0;
      settle      <= '0;
      quiet       <= '0;
      saved       <= '0;
      saved_count <= '0;
      band_count  <= '0;
      counted     <= 1'b0;
      found       <= 1'b0;
      failed      <= 1'b0;
      count_start <= 1'b0;
      count_span  <= WB'(W);
    end else begin
      count_start <= 1'b0;
      found       <= 1'b0;
      failed      <= 1'b0;
      counted     <= 1'b0;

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
        // Count the loaded code at VC_SET: the pump code follows its count
        band  <= load_code;
        step  <= MEASURE;
        state <= TRY;
      end else if (judge) begin
        state <= TRY;
        case (step)
          // Keep a trial that runs at or above the target
          3'd0, 3'd1, 3'd2: begin
            if (at_or_above) code <= band;
            band <= (at_or_above ? band : code) | (4'b1000 >> (step + 1'b1));
            step <= step + 1'b1;
          end

          // Keep the last trial and count the next slower code, or count the kept code
          3'd3: begin
            saved       <= error;
            saved_count <= result;
            if (at_or_above) begin
              code <= band;
              if (band == 4'd15) begin
                found      <= (error <= COUNT_BITS'(FAIL_TOL));
                failed     <= (error >  COUNT_BITS'(FAIL_TOL));
                band_count <= result;
                counted    <= (error <= COUNT_BITS'(FAIL_TOL));
                state      <= IDLE;
              end else begin
                band <= band + 1'b1;
                step <= 3'd5;
              end
            end else begin
              band <= code;
              step <= 3'd4;
            end
          end

          // Keep the loaded code's count
          MEASURE: begin
            band_count <= result;
            counted    <= 1'b1;
            found      <= 1'b1;
            state      <= IDLE;
          end

          default:
            if (step == 3'd4 && !at_or_above && code != 4'd0) begin
              // A short count let this code pass: compare it with the next faster one
              saved       <= error;
              saved_count <= result;
              band        <= code - 1'b1;
              step        <= 3'd6;
            end else begin
              band       <= slower ? code_fast + 1'b1 : code_fast;
              found      <= (err_kept <= COUNT_BITS'(FAIL_TOL));
              failed     <= (err_kept >  COUNT_BITS'(FAIL_TOL));
              band_count <= slower ? count_slow : count_fast;
              counted    <= (err_kept <= COUNT_BITS'(FAIL_TOL));
              state      <= IDLE;
            end
        endcase
      end else
        case (state)
          IDLE: ;

          // Open the gate SETTLE cycles after the band changes: this state, the start flop and
          // the counter's IDLE and ARM take four of them
          TRY: begin
            settle <= SB'(SETTLE - 4);
            state  <= SETTLING;
          end

          SETTLING:
            if (settle == '0) begin
              count_start <= 1'b1;
              count_span  <= span_of(step);
              quiet       <= '0;
              state       <= COUNTING;
            end else
              settle <= settle - 1'b1;

          // Call the ring dead after DEAD cycles without a DIV toggle
          COUNTING:
            if (alive)
              quiet <= '0;
            else if (quiet == DB'(DEAD - 1)) begin
              failed <= 1'b1;
              state  <= IDLE;
            end else
              quiet <= quiet + 1'b1;

          default:
            state <= IDLE;
        endcase
    end
endmodule
