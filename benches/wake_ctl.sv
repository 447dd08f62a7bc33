// Wake bench's logic wrapper
`timescale 1ns / 1ps
module wake_ctl
  import ctrl_pkg::*;
#(
  parameter int          BAND   = 0,
  parameter int          N_DIV  = 20,
  parameter int          COUNT  = W,
  parameter logic [15:0] HELD   = 16'h0,
  parameter real         T_REL  = 0.0,
  parameter real         T_HAND = 0.0
) (
  input  logic [3:0]  din,
  output logic [15:0] dout
);
  logic       ref_in, div, pherr, standby;
  logic       fclk = 1'b0, pre = 1'b1, rst_n = 1'b1, wr_en = 1'b0;
  logic [1:0] addr = 2'd0;
  logic [7:0] wdata = 8'd0, rdata;
  logic [3:0] band;
  logic [1:0] pump;
  logic [4:0] n;
  logic       vco_en, cp_en, div_rstn, vc_set, c1_iso;
  logic       clk, rel = 1'b0, held = 1'b1;
  logic       div_fast = 1'b0, div_in;
  int         acc = 0;
  integer     fd;

  // Pack the ports: ngspice's vectors, first bit the most significant
  assign {ref_in, div, pherr, standby} = din;

  // Hold the run's start levels until the hand-over, then pass the logic's outputs
  // Each bit goes out relative to its held level: ngspice starts every digital output at 0.
  initial #(T_REL) rel = 1'b1;
  initial #(T_HAND) held = 1'b0;
  assign dout = (held ? {HELD[15:3], rel, HELD[1:0]}
                      : {band, n, pump, vco_en, cp_en, div_rstn, vc_set, c1_iso}) ^ HELD;

  // Clock the logic fast until it tracks, then from REF
  assign clk = pre ? fclk : ref_in;
  always #0.01 if (pre) fclk = ~fclk;

  // Stand in for DIV while the logic runs fast: COUNT edges in W fast cycles, as the band counts at VC_SET
  always @(fclk)
    if (pre) begin
      acc += COUNT;
      if (acc >= 2 * W) begin
        acc -= 2 * W;
        div_fast = 1'b1;
        #0.004 div_fast = 1'b0;
      end
    end
  assign div_in = pre ? div_fast : div;

  pll_ctrl u_ctrl (
    .ref_clk(clk), .div(div_in), .pherr, .rst_n, .standby, .wr_en, .addr, .wdata, .rdata,
    .band, .pump, .n, .vco_en, .cp_en, .div_rstn, .vc_set, .c1_iso
  );

  // Bring the logic to tracking before the first REF edge
  // The band override stands in for the search: its 5.6 us can't be run on transistors. The
  // override counts its band, so the wrapper feeds it the count the band gives at VC_SET.
  initial begin
    fd = $fopen("wake_ctl.txt", "w");
    $display("wake_ctl: started, N %0d, band override %0d", N_DIV, BAND);
    $fdisplay(fd, "wake_ctl: started, N %0d, band override %0d", N_DIV, BAND);
    rst_n = 1'b0;
    #0.05 rst_n = 1'b1;
    repeat (4) @(negedge fclk);
    wr_en = 1'b1;
    addr  = 2'd0;
    wdata = 8'(N_DIV);
    @(negedge fclk);
    addr  = 2'd1;
    wdata = 8'(16 + BAND);
    @(negedge fclk);
    wr_en = 1'b0;
    addr  = 2'd3;
    wait (u_ctrl.state_code == 4'd4);
    repeat (2) @(negedge fclk);
    pre = 1'b0;
    $fdisplay(fd, "wake_ctl: tracking at %0.3f ns on REF from here: band %0d n %0d pump %0d vco_en %0d cp_en %0d div_rstn %0d vc_set %0d c1_iso %0d",
              $realtime, band, n, pump, vco_en, cp_en, div_rstn, vc_set, c1_iso);
    $fflush(fd);
  end

  // Record the sequencer's state and the lock flag in the run folder
  always @(u_ctrl.state_code or u_ctrl.locked) begin
    $fdisplay(fd, "wake_ctl: %0.3f ns state %0d locked %0d", $realtime, u_ctrl.state_code, u_ctrl.locked);
    $fflush(fd);
  end
endmodule
