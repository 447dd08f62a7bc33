// Start-up and standby sequencer
`timescale 1ns / 1ps
module seq
  import ctrl_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       standby,
  input  logic       n_changed,
  input  logic       override,
  input  logic       override_written,
  input  logic       search_found,
  input  logic       search_failed,
  input  logic       locked,
  input  logic       lost,
  output logic       search_start,
  output logic       search_abort,
  output logic       band_load,
  output logic       band_exclude,
  output logic       band_forgive,
  output logic       count_clear,
  output logic       lock_enable,
  output logic       failed,
  output logic       in_standby,
  output logic [3:0] state_code,
  output logic       vco_en,
  output logic       cp_en,
  output logic       vc_set,
  output logic       c1_iso,
  output logic       div_rstn
);
  localparam int TB = $clog2(LOCK_TIMEOUT + 1);

  typedef enum logic [3:0] {
    BIASING    = 4'd0,
    SEARCHING  = 4'd1,
    PRESETTING = 4'd2,
    CLOSING    = 4'd3,
    TRACKING   = 4'd4,
    FAILED     = 4'd5,
    ASLEEP     = 4'd6,
    WAKING     = 4'd7
  } state_t;

  state_t        state, state_d;
  logic          restart;
  logic [TB-1:0] timer;
  logic          standby_sync, override_prev, override_event;
  logic          band_valid, after_search, timeout;
  logic          div_rstn_next;

  sync2 u_standby (.clk, .rst_n, .d(standby), .q(standby_sync));

  assign override_event = override_written && (override || override_prev);
  assign timeout        = (state == TRACKING) && !locked && (timer == '0);

  // Choose the next state
  always_comb begin
    state_d = state;
    restart = 1'b0;
    case (state)
      BIASING:
        if (timer == '0) begin
          if (standby_sync)  state_d = ASLEEP;
          else if (override) state_d = PRESETTING;
          else               state_d = SEARCHING;
        end
      SEARCHING:
        if (search_found)       state_d = CLOSING;
        else if (search_failed) state_d = FAILED;
      PRESETTING:
        if (search_found || search_failed) state_d = CLOSING;
      CLOSING:
        state_d = TRACKING;
      TRACKING:
        if (!override && (lost || timeout)) state_d = SEARCHING;
      ASLEEP:
        if (!standby_sync) begin
          if (band_valid)    state_d = WAKING;
          else if (failed)   state_d = FAILED;
          else if (override) state_d = PRESETTING;
          else               state_d = SEARCHING;
        end
      WAKING:
        if (timer == '0) state_d = TRACKING;
      default:
        state_d = FAILED;
    endcase

    // Take a new N or override at once; standby holds them until wake
    if (state != BIASING && state != ASLEEP) begin
      if (n_changed || override_event) begin
        state_d = SEARCHING;
        if (override) state_d = PRESETTING;
        restart = (state_d == state);
      end
      if (standby_sync) state_d = ASLEEP;
    end
  end

  // Strobe the blocks on entry
  logic enter;
  assign enter        = (state_d != state) || restart;
  assign search_start = enter && (state_d == SEARCHING);
  assign search_abort = (state == SEARCHING || state == PRESETTING) && state_d != SEARCHING
                        && state_d != PRESETTING && !search_found && !search_failed;
  assign band_load    = enter && (state_d == PRESETTING);
  assign band_exclude = timeout && after_search && !override;
  assign band_forgive = n_changed;
  assign count_clear  = enter;
  // Enable lock detection from the next state, so the lock status clears on the edge that leaves tracking
  assign lock_enable  = (state_d == TRACKING);
  assign in_standby   = (state == ASLEEP);
  assign state_code   = state;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= BIASING;
      timer         <= TB'(BIAS_SETTLE - 1);
      override_prev <= 1'b0;
      band_valid    <= 1'b0;
      after_search  <= 1'b0;
      failed        <= 1'b0;
    end else begin
      state         <= state_d;
      override_prev <= override;

      // Load the state's timer on entry; hold the lock timer while locked
      if (enter)
        case (state_d)
          WAKING:     timer <= TB'(WAKE - 1);
          TRACKING:   timer <= TB'(LOCK_TIMEOUT - 1);
          default:    timer <= '0;
        endcase
      else if (state == TRACKING && (locked || timeout))
        timer <= TB'(LOCK_TIMEOUT - 1);
      else if (timer != '0)
        timer <= timer - 1'b1;

      // Track what the held band is worth
      if (enter && state_d == CLOSING) begin
        band_valid   <= 1'b1;
        after_search <= (state == SEARCHING);
      end
      if (enter && state_d == WAKING)  after_search <= 1'b0;
      if (enter && (state_d == SEARCHING || state_d == FAILED || state_d == PRESETTING)) band_valid <= 1'b0;
      if (state == ASLEEP && (n_changed || override_event)) band_valid <= 1'b0;

      if (enter && state_d == FAILED) failed <= 1'b1;
      else if (enter && (state_d == SEARCHING || state_d == PRESETTING)) failed <= 1'b0;
      else if (state == ASLEEP && n_changed) failed <= 1'b0;
    end

  // Register the analog controls from the next state
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {vco_en, cp_en, vc_set, c1_iso, div_rstn_next} <= 5'b00100;
    end else
      case (state_d)
        SEARCHING, PRESETTING,
        FAILED:                {vco_en, cp_en, vc_set, c1_iso, div_rstn_next} <= 5'b10101;
        CLOSING:               {vco_en, cp_en, vc_set, c1_iso, div_rstn_next} <= 5'b11000;
        TRACKING:              {vco_en, cp_en, vc_set, c1_iso, div_rstn_next} <= 5'b11001;
        ASLEEP:                {vco_en, cp_en, vc_set, c1_iso, div_rstn_next} <= 5'b00010;
        WAKING:                {vco_en, cp_en, vc_set, c1_iso, div_rstn_next} <= 5'b10010;
        default:               {vco_en, cp_en, vc_set, c1_iso, div_rstn_next} <= 5'b00100;
      endcase

  // Release the divider and PFD on REF's falling edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) div_rstn <= 1'b0;
    else        div_rstn <= div_rstn_next;
endmodule
