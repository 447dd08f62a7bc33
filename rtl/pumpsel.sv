// Pump-current code
`timescale 1ns / 1ps
module pumpsel (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] n,
  input  logic [3:0] band,
  output logic [1:0] pump
);
  // Thresholds {T0, T1, T2} on 8N at s = N/Nref = 0.87, 0.93, 1.12, Nref the band's N at VC_SET
  // (model bench, typical corner, the drawn ring's extraction). Band 15 comes first so that
  // band b sits at T[27*b +: 27]: Icarus takes no array parameter.
  localparam logic [16*27-1:0] T = {
    9'd83,  9'd89,  9'd107,    // 15
    9'd86,  9'd92,  9'd111,    // 14
    9'd90,  9'd97,  9'd116,    // 13
    9'd94,  9'd101, 9'd121,    // 12
    9'd101, 9'd108, 9'd129,    // 11
    9'd105, 9'd112, 9'd135,    // 10
    9'd111, 9'd119, 9'd143,    // 9
    9'd117, 9'd125, 9'd151,    // 8
    9'd128, 9'd137, 9'd164,    // 7
    9'd134, 9'd144, 9'd173,    // 6
    9'd145, 9'd155, 9'd186,    // 5
    9'd154, 9'd164, 9'd198,    // 4
    9'd172, 9'd184, 9'd222,    // 3
    9'd183, 9'd196, 9'd236,    // 2
    9'd201, 9'd215, 9'd259,    // 1
    9'd216, 9'd231, 9'd278     // 0
  };

  logic [8:0] t0, t1, t2, n8;
  logic [1:0] code;

  assign {t0, t1, t2} = T[27*band +: 27];
  assign n8           = {1'b0, n, 3'b000};

  // Pick the code from 8N
  always_comb
    if      (n8 < t0) code = 2'd3;
    else if (n8 < t1) code = 2'd2;
    else if (n8 < t2) code = 2'd1;
    else              code = 2'd0;

  // Register it: PUMP must not glitch when N and band change on one edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) pump <= 2'd1;
    else        pump <= code;
endmodule
