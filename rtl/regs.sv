// Control registers
`timescale 1ns / 1ps
module regs
  import ctrl_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wr_en,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  input  logic       locked,
  input  logic       search_failed,
  input  logic       in_standby,
  input  logic [3:0] band,
  input  logic [1:0] pump,
  input  logic [3:0] state,
  output logic [4:0] n,
  output logic       n_changed,
  output logic       override,
  output logic [3:0] override_code,
  output logic       override_written
);
  localparam logic [1:0] ADDR_N = 2'd0, ADDR_OVERRIDE = 2'd1, ADDR_STATUS = 2'd2, ADDR_STATE = 2'd3;

  logic n_error, n_valid;

  // Search again on a change of N, or on a rewrite after a failed search, from the write's own edge
  assign n_valid   = (wdata >= 8'(N_MIN)) && (wdata <= 8'(N_MAX));
  assign n_changed = wr_en && (addr == ADDR_N) && n_valid && ((wdata[4:0] != n) || search_failed);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      n                <= 5'(N_RESET);
      n_error          <= 1'b0;
      override         <= 1'b0;
      override_code    <= '0;
      override_written <= 1'b0;
    end else begin
      override_written <= 1'b0;
      if (wr_en)
        case (addr)
          // Refuse a modulus outside the divider's range and keep the old one
          ADDR_N:
            if (n_valid) begin
              n       <= wdata[4:0];
              n_error <= 1'b0;
            end else
              n_error <= 1'b1;
          ADDR_OVERRIDE: begin
            override         <= wdata[4];
            override_code    <= wdata[3:0];
            override_written <= 1'b1;
          end
          default: ;
        endcase
    end

  always_comb
    case (addr)
      ADDR_N:        rdata = {3'b000, n};
      ADDR_OVERRIDE: rdata = {3'b000, override, override_code};
      ADDR_STATUS:   rdata = {band, in_standby, n_error, search_failed, locked};
      ADDR_STATE:    rdata = {2'b00, pump, state};
      default:       rdata = '0;
    endcase
endmodule
