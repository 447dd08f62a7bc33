# PLL control logic constraints
current_design pll_ctrl

# Create the clocks
create_clock -name REF -period 20.0 [get_ports ref_clk]
# DIV runs above 50 MHz during a search (design review R17): time it at 7 ns.
create_clock -name DIV -period 7.0 [get_ports div]
# REF and DIV come from different oscillators; every crossing passes a synchroniser.
set_clock_groups -asynchronous -group [get_clocks REF] -group [get_clocks DIV]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Count the ports' budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set ref [at_mean_arrival REF]

# Time the host bus against REF
set host_in  [get_ports {wr_en addr[*] wdata[*]}]
set_input_delay  {*}$ref -max 6.0 $host_in
set_input_delay  {*}$ref -min 0.5 $host_in
set_output_delay {*}$ref -max 6.0 [get_ports {rdata[*]}]
set_output_delay {*}$ref -min 0.0 [get_ports {rdata[*]}]

# Time the analog controls against REF
set analog_out [get_ports {band[*] pump[*] n[*] vco_en cp_en div_rstn vc_set c1_iso}]
set_output_delay {*}$ref -max 4.0 $analog_out
set_output_delay {*}$ref -min 0.0 $analog_out

# Time the asynchronous inputs against REF too
set_input_delay {*}$ref -max 6.0 [get_ports {rst_n standby}]
set_input_delay {*}$ref -min 0.5 [get_ports {rst_n standby}]
# PHERR is retimed on REF's falling edge in the lock window, so it changes about half a period late.
set_input_delay {*}$ref -max 11.0 [get_ports pherr]
set_input_delay {*}$ref -min 10.0 [get_ports pherr]

# Except the synchronisers' first stages: their inputs are asynchronous to their clock by design.
set_false_path -to [get_pins {u_lockdet.u_pherr.meta*/D}]
set_false_path -to [get_pins {u_seq.u_standby.meta*/D}]
set_false_path -to [get_pins {u_divcount.u_ack.meta*/D}]
set_false_path -to [get_pins {u_divcount.u_activity.meta*/D}]
set_false_path -to [get_pins {u_divcount.gate_meta*/D}]
# rst_n reaches only the reset synchroniser's two flops, on their asynchronous clears: its release
# is retimed there, and the second flop's D is the first's output, still low as both release.
set_false_path -from [get_ports rst_n]
