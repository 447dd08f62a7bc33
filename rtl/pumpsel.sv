// Pump-current code
`timescale 1ns / 1ps
module pumpsel
  import ctrl_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [4:0]            n,
  input  logic [3:0]            band,
  input  logic [COUNT_BITS-1:0] count,
  input  logic                  load,
  output logic [1:0]            pump
);
  // Thresholds {T0, T1, T2} on 8 f/f_REF at s = f/f_ref(band) = 0.87, 0.93, 1.12, f the band's
  // frequency at VC_SET, f_ref(band) the same at the typical corner (model bench, the drawn ring's
  // extraction). The band's count over W at VC_SET gives f = N count f_REF / W, so the rule reads
  // 8 N count against T W. Band 15 comes first so that band b sits at T[27*b +: 27]: Icarus takes
  // no array parameter.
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

  localparam int SB = 5 + COUNT_BITS + 3;

  logic [8:0]    t0, t1, t2;
  logic [SB-1:0] speed;
  logic [1:0]    code;

  assign {t0, t1, t2} = T[27*band +: 27];
  assign speed        = SB'(n) * SB'(count) * SB'(8);

  // Pick the code from 8 N count against T W
  always_comb
    if      (speed < SB'(t0 * W)) code = 2'd3;
    else if (speed < SB'(t1 * W)) code = 2'd2;
    else if (speed < SB'(t2 * W)) code = 2'd1;
    else                          code = 2'd0;

  // Take it when a count of the band in use ends; hold it through standby and lock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)    pump <= 2'd1;
    else if (load) pump <= code;
endmodule
