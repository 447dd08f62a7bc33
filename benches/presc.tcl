# presc -- prescaler bench

set dir $env(SIGNOFF_DIR)
set root [pwd]
set benches [file normalize [file dirname [info script]]]

proc fail {msg} {
    puts stderr "presc: $msg"
    exit 1
}

# Run one deck in the run folder; stop on any ngspice error or failed measure.
proc simulate {deck args} {
    global dir benches
    file copy -force [file join $benches $deck] [file join $dir $deck]
    set log [file join $dir [file rootname $deck].log]
    puts "presc: running $deck"
    if {[catch {exec ngspice -b {*}$args $deck >& $log} err]} {
        fail "ngspice stopped on $deck: $err (see $log)"
    }
    set f [open $log]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|failed!|fatal} $line]} {
            fail "$deck: $line (see $log)"
        }
    }
    return $text
}

cd $dir

# One circuit a run from here on: ngspice's .if would keep the idle sections out of one deck, but
# it breaks the kit's forward parameter references, and the idle sections tripled a step's cost.

# Find the ring's top
set text [simulate presc_ring.sp]
if {![regexp {presc: ring top ([0-9.eE+-]+) Hz} $text -> fr] || ![string is double -strict $fr] || $fr <= 0} {
    fail "presc_ring.sp printed no ring frequency"
}
puts "presc: ring top [format %.1f [expr {$fr / 1e6}]] MHz"

# Chirp the prescalers from 0.6 to 3 times the ring's top
set f0 [expr {0.6 * $fr}]
set f1 [expr {3.0 * $fr}]
set tch [expr {200.0 / (0.5 * ($f0 + $f1))}]
set tmax [expr {1.0 / (40.0 * $f1)}]
simulate presc_chirp.sp -D f0=$f0 -D f1=$f1 -D tch=$tch -D tmax=$tmax

# Count the divider's modulus
simulate presc_mod.sp

# Measure
cd $root
puts "presc: measuring"
if {[catch {exec python3 [file join $benches presc_post.py]} out]} {
    fail "presc_post.py: $out"
}
puts $out
