# Control logic flow
set start [clock seconds]
set root  [pwd]

proc say {text} {
  puts "flow: $text"
  flush stdout
}

proc fail {text} {
  puts stderr "flow: FAILED: $text"
  exit 1
}

proc minutes_since {t} {
  format %.2f [expr {([clock seconds] - $t) / 60.0}]
}

proc read_text {path what} {
  if {![file readable $path]} { fail "no $what at $path" }
  set f [open $path]
  set text [read $f]
  close $f
  return $text
}

# Check the tools and the kit
foreach var {FLOW_HOME PDK_ROOT} {
  if {![info exists ::env($var)] || ![file isdirectory $::env($var)]} {
    fail "\$$var is not set to a folder"
  }
}
foreach tool {make yosys openroad klayout} {
  if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners [dict create \
  slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib \
  fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib]
dict for {corner lib} $corners {
  if {![file readable $lib]} { fail "no $corner Liberty at $lib" }
}

# Start from an empty work folder
set work    $root/build/flow
set config  $root/flow/config.mk
set sdc     $root/flow/pll_ctrl.sdc
set results $work/results/sky130hd/pll_ctrl/base
set reports $work/reports/sky130hd/pll_ctrl/base
file delete -force $work
file mkdir $work
say "ORFS at $::env(FLOW_HOME), work in build/flow, 2 cores"

# Run the stages
foreach stage {synth floorplan place cts route finish} {
  set t [clock seconds]
  say "$stage ..."
  set log $work/make_$stage.log
  if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 \
                $stage >& $log}]} {
    set lines [split [string trimright [read_text $log "make log"]] \n]
    puts stderr [join [lrange $lines end-25 end] \n]
    fail "ORFS stage $stage (log build/flow/make_$stage.log)"
  }
  say "$stage done in [minutes_since $t] min"
}
foreach file {6_final.odb 6_final.spef 6_final.gds} {
  if {![file exists $results/$file]} { fail "the flow left no $file" }
}

# Time one corner at a time on the routed layout
proc sta_corner {corner lib} {
  global work results sdc
  set script $work/sta_$corner.tcl
  set f [open $script w]
  puts $f "read_liberty $lib"
  puts $f "read_db $results/6_final.odb"
  puts $f "read_spef $results/6_final.spef"
  puts $f "set ::clock_tree_built 1"
  puts $f "read_sdc $sdc"
  puts $f "check_setup -verbose"
  puts $f "report_checks -path_delay max -group_path_count 5 -format full_clock_expanded\
             -fields {slew cap fanout} -digits 3 > $work/sta_${corner}_setup.rpt"
  puts $f "report_checks -path_delay min -group_path_count 5 -format full_clock_expanded\
             -fields {slew cap fanout} -digits 3 > $work/sta_${corner}_hold.rpt"
  puts $f "report_check_types -max_slew -max_capacitance -max_fanout -violators\
             > $work/sta_${corner}_electrical.rpt"
  puts $f "puts \"figure setup \[worst_slack -max\]\""
  puts $f "puts \"figure hold \[worst_slack -min\]\""
  close $f
  set log $work/sta_$corner.log
  if {[catch {exec openroad -no_init -no_splash -threads 2 -exit $script >& $log}]} {
    fail "OpenSTA at $corner (log build/flow/sta_$corner.log)"
  }
  set text [read_text $log "timing log"]
  if {[file size $work/sta_${corner}_electrical.rpt] > 0} {
    say "slew, capacitance or fanout over its limit at $corner: build/flow/sta_${corner}_electrical.rpt"
  }
  if {[regexp -line {^\[ERROR} $text line]} { fail "OpenSTA at $corner: $line" }
  if {[regexp -line {^Warning: There (is|are) .*} $text line]} { fail "constraints at $corner: $line" }
  set found {}
  foreach check {setup hold} {
    if {![regexp -line "^figure $check (\\S+)\$" $text -> slack] || ![string is double -strict $slack]
        || abs($slack) > 1e6} {
      fail "no $check slack at $corner (log build/flow/sta_$corner.log)"
    }
    dict set found $check $slack
  }
  return $found
}

set slack {}
dict for {corner lib} $corners {
  say "timing $corner with [file tail $lib] ..."
  dict set slack $corner [sta_corner $corner $lib]
  say "$corner: setup [format %.3f [dict get $slack $corner setup]] ns, hold [format %.3f [dict get $slack $corner hold]] ns"
}

# Count routing and antenna violations
set route_log [read_text $work/logs/sky130hd/pll_ctrl/base/5_2_route.log "detailed-route log"]
set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)} $route_log]
if {![llength $counts]} { fail "the detailed-route log has no violation count" }
set route_violations [lindex $counts end]
set drc [read_text $reports/5_route_drc.rpt "detailed-route DRC report"]
set listed [regexp -all -line {^\s*violation type:} $drc]
if {$listed != $route_violations} {
  say "the DRC report lists $listed violations, the detailed-route log counts $route_violations"
  set route_violations [expr {max($listed, $route_violations)}]
}
# The last check_antennas of the route step follows the final detailed route.
set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations} $route_log]
set pins [regexp -all -inline -line {^\[INFO ANT-0001\] Found (\d+) pin violations} $route_log]
if {![llength $nets] || ![llength $pins]} { fail "the detailed-route log has no antenna count" }
set antenna_nets [lindex $nets end]
set antenna_pins [lindex $pins end]
say "detailed route: $route_violations DRC violations; antennas: $antenna_nets nets, $antenna_pins pins"

# Measure the die and count the cells
set script $work/size.tcl
set f [open $script w]
puts $f {
  read_db $::env(FLOW_RESULTS)/6_final.odb
  set block [ord::get_db_block]
  set die [$block getDieArea]
  set dbu [$block getDbUnitsPerMicron]
  set count 0
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    # Leave out fill, decap and tap cells
    if {[string match {*__fill_*} [$master getName]] || [string match {*__decap_*} [$master getName]]
        || [string match {*__tapvpwrvgnd_*} [$master getName]]} continue
    incr count
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  }
  puts "figure die [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}]"
  puts "figure cells $count $area"
}
close $f
set ::env(FLOW_RESULTS) $results
if {[catch {exec openroad -no_init -no_splash -exit $script >& $work/size.log}]
    || ![regexp -line {^figure die (\S+) (\S+)$} [read_text $work/size.log "size log"] -> die_w die_h]
    || ![regexp -line {^figure cells (\d+) (\S+)$} [read_text $work/size.log "size log"] -> cells cell_area]} {
  fail "no die size or cell count (log build/flow/size.log)"
}
say "die [format %.2f $die_w] x [format %.2f $die_h] um, $cells cells of [format %.0f $cell_area] um2"

# Print the figures
proc worst {corners check} {
  set values {}
  foreach c $corners { lappend values [dict get $::slack $c $check] }
  return [tcl::mathfunc::min {*}$values]
}
puts "setup_slack_ns = [format %.4f [worst {slow fast} setup]]"
puts "hold_slack_ns = [format %.4f [worst {slow fast} hold]]"
foreach check {setup hold} {
  foreach corner {slow fast} {
    puts "${check}_slack_${corner}_ns = [format %.4f [dict get $slack $corner $check]]"
  }
}
puts "route_violations = $route_violations"
puts "antenna_violations = [expr {max($antenna_nets, $antenna_pins)}]"
puts "cell_count = $cells"
puts "cell_area_um2 = [format %.1f $cell_area]"
puts "area_um2 = [format %.1f [expr {$die_w * $die_h}]]"
puts "flow_minutes = [minutes_since $start]"
