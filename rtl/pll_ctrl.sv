// PLL control logic
`timescale 1ns / 1ps
module pll_ctrl
  import ctrl_pkg::*;
(
  input  logic       ref_clk,
  input  logic       div,
  input  logic       pherr,
  input  logic       rst_n,
  input  logic       standby,
  input  logic       wr_en,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  output logic [3:0] band,
  output logic [1:0] pump,
  output logic [4:0] n,
  output logic       vco_en,
  output logic       cp_en,
  output logic       div_rstn,
  output logic       vc_set,
  output logic       c1_iso
);
  localparam int WB = $clog2(W + 1);

  logic rst_sync_n;

  logic                  n_changed, override, override_written;
  logic [3:0]            override_code, state_code;
  logic                  search_start, search_abort, band_load, band_exclude, band_forgive;
  logic                  search_found, search_failed, failed, in_standby;
  logic                  locked, lost, lock_enable;
  logic                  count_clear, count_busy, count_done, alive;
  logic                  search_count_start, lock_count_start;
  logic [COUNT_BITS-1:0] count, band_count;
  logic                  band_counted;
  logic [WB-1:0]         search_span, count_span;

  rstsync u_rstsync (.clk(ref_clk), .rst_n, .rst_sync_n);

  regs u_regs (
    .clk(ref_clk), .rst_n(rst_sync_n),
    .wr_en, .addr, .wdata, .rdata,
    .locked, .search_failed(failed), .in_standby, .band, .pump, .state(state_code),
    .n, .n_changed, .override, .override_code, .override_written
  );

  seq u_seq (
    .clk(ref_clk), .rst_n(rst_sync_n),
    .standby, .n_changed, .override, .override_written,
    .search_found, .search_failed, .locked, .lost,
    .search_start, .search_abort, .band_load, .band_exclude, .band_forgive,
    .count_clear, .lock_enable, .failed, .in_standby, .state_code,
    .vco_en, .cp_en, .vc_set, .c1_iso, .div_rstn
  );

  bandsearch u_bandsearch (
    .clk(ref_clk), .rst_n(rst_sync_n),
    .start(search_start), .abort(search_abort),
    .load(band_load), .load_code(override_code),
    .exclude(band_exclude), .forgive(band_forgive),
    .band, .found(search_found), .failed(search_failed), .band_count, .counted(band_counted),
    .count_start(search_count_start), .count_span(search_span), .count_done, .count, .alive
  );

  pumpsel u_pumpsel (
    .clk(ref_clk), .rst_n(rst_sync_n), .n, .band, .count(band_count), .load(band_counted), .pump
  );

  lockdet u_lockdet (
    .clk(ref_clk), .rst_n(rst_sync_n),
    .enable(lock_enable), .pherr, .locked, .lost,
    .count_start(lock_count_start), .count_busy, .count_done, .count, .alive
  );

  // Count over the search's window, or over W for the lock detector
  assign count_span = search_count_start ? search_span : WB'(W);

  divcount u_divcount (
    .clk(ref_clk), .rst_n(rst_sync_n), .div,
    .start(search_count_start | lock_count_start), .span(count_span), .clear(count_clear),
    .busy(count_busy), .done(count_done), .count, .alive
  );
endmodule
