// PLL control constants
`timescale 1ns / 1ps
package ctrl_pkg;
  localparam int W = 64;
  // Short windows of the first binary steps: the band search states the spacing they resolve.
  localparam int W_FIRST = 16;
  localparam int W_COARSE = 32;
  // At least 4: the search's start and the counter's arm take four of these cycles.
  localparam int SETTLE = 8;
  localparam int DEAD = 16;
  localparam int FAIL_TOL = 12;
  // The last step keeps the slower code only when nearer by more than this many counts.
  localparam int SLOWER_BY = 1;
  localparam int K = 32;
  localparam int L = 4;
  // Allow a count W + COUNT_LATE cycles while locked; a later one is outside W +- 1.
  localparam int COUNT_LATE = 32;
  localparam int LOCK_TIMEOUT = 1024;
  // Cover the ring's filtered fixed share, which settles in about 3 us after power-up (slow).
  localparam int BIAS_SETTLE = 160;
  localparam int WAKE = 8;
  localparam int N_MIN = 16;
  localparam int N_MAX = 24;
  localparam int N_RESET = 20;
  localparam int COUNT_BITS = 8;
  localparam int ACTIVITY_BIT = 2;
endpackage
