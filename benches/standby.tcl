# standby -- standby current bench

set dir $env(SIGNOFF_DIR)
set root [pwd]
set benches [file normalize [file dirname [info script]]]

proc fail {msg} {
    puts stderr "standby: $msg"
    exit 1
}

# Run one deck in the run folder; stop on any ngspice error or failed measure.
proc simulate {deck} {
    global dir benches
    file copy -force [file join $benches $deck] [file join $dir $deck]
    set log [file join $dir [file rootname $deck].log]
    puts "standby: running $deck"
    set t0 [clock seconds]
    if {[catch {exec ngspice -b $deck >& $log} err]} {
        fail "ngspice stopped on $deck: $err (see $log)"
    }
    set f [open $log]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|failed!|fatal|aborted|timestep too small} $line]} {
            fail "$deck: $line (see $log)"
        }
    }
    puts "standby: $deck took [expr {[clock seconds] - $t0}] s"
    return $text
}

# Stage the top, which no cell list carries
file copy -force [file join $root ip pll.sp] [file join $dir pll.sp]
cd $dir

# Measure the whole IP in standby
set text [simulate standby_top.sp]
if {![regexp {standby_ma = ([0-9.eE+-]+)} $text -> ima] || ![string is double -strict $ima]} {
    fail "standby_top.sp printed no standby current"
}
foreach line [split $text \n] {
    if {[string match "standby: the supply current moves*" $line]} { puts $line }
}
puts "standby_ma = $ima"
