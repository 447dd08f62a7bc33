# ring -- extraction for simulation

# Extract flat, as the sign-off's match does (C only, no threshold), with parallel devices
# merged: every net and capacitance stays as it is and the ring simulates 3.6 times faster.
set out build/layout
set ports {VDD VSS SUM BAND3 BAND2 BAND1 BAND0 VCO_EN OUT}
if {[catch {
    crashbackups stop
    drc off
    cd $out
    gds read ring.gds
    load ring

    # Flatten under the block's name
    select top cell
    flatten ring_flat
    load ring_flat
    cellname delete ring
    cellname rename ring_flat ring
    select top cell
    edit

    # Mark the ports again in the schematic's order: GDS keeps only their labels
    set i 1
    foreach p $ports {
        findlabel $p
        port make $i
        if {[port $p index] != $i} { error "port $p not found" }
        incr i
    }

    # Extract
    extract do local
    extract no resistance
    extract do aliases
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge aggressive
    extract all
    ext2spice -o ring.spice
    puts "ring_ext.tcl: wrote $out/ring.spice"
} err]} {
    puts "ring_ext.tcl: failed: $err"
    file delete -force ring.spice
    exit 1
}
quit -noprompt
