# ring -- oscillator core layout

# ---- sizes (ip/ring.sp): w l, and the parts a device is drawn in ----
# Mirror matrices, left to right on each side: {side type w l rows {one device a column}}.
# Side p sits above the channel, n below it, pb in a well of its own under the NMOS row.
set mats {
    {p pfet_01v8_lvt 1.0 0.35 13 {MPS1 MPS2 MPM MPS3 MPS3 MPM MPS2 MPS1 MPS1 MPS2 MPM MPS3}}
    {n nfet_01v8 0.5 0.3 13 {MNS1 MNS2 MNN MNS3 MNS3 MNN MNS2 MNS1 MNS1 MNS2 MNN MNS3}}
    {pb pfet_01v8_lvt 2.0 0.7 3 {MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN}}
}
set dnet {MPS1 P1 MPS2 P2 MPS3 P3 MPM SUM MPN NBN MNS1 Q1 MNS2 Q2 MNS3 Q3 MNN NBN}
set inv_p    {3.0 0.15 6}              ;# stage PMOS, 3 x 6 um
set inv_n    {1.5 0.15 6}              ;# stage NMOS, 3 x 3 um
set en_p     {0.84 0.15 1}
set en_n     {0.42 0.15 1}
set park_p   {1.68 0.15 1}             ;# MPMK, 2 x 0.84 um
set park_n   {0.84 0.15 1}             ;# MNNK, 2 x 0.42 um
set hold_p   {0.84 0.15 1}             ;# 2 x 0.42 um
set hold_n   {0.84 0.15 1}
set buf1_p   {2.0 0.15 1}
set buf1_n   {1.0 0.15 1}
set buf2_p   {3.0 0.15 2}              ;# 6 um
set buf2_n   {1.5 0.15 2}              ;# 3 um
set dum_p    {2.0 0.15 1}
set dum_n    {1.0 0.15 1}
set tie      {0.42 0.15 1}
set sw       {{0.5 0.15 1} {1.0 0.15 1} {2.0 0.15 1} {2.0 0.15 2}}   ;# bank switches, bits 0..3
set mim      {2.0 2.6}                 ;# bank unit plate w l
set mim_n    {1 2 4 8}                 ;# units a bit, bits 0..3

# ---- grid ----
set out      build/layout
set m2w      0.28                      ;# metal2 line
set tpitch   0.7                       ;# static track pitch
set mpitch   1.3                       ;# stage-node track pitch: less coupling between nodes
set tw       0.34                      ;# channel track width
set sp_row   1.4                       ;# small-row column pitch
set sp_part  1.0                       ;# parts of one group: only the last has a gate via
set colpitch 5.0                       ;# bank columns: MIM to unrelated metal3 is 1.34 um
# Track rows, top down. Only the stage nodes cross the channel between the rows; the static
# nets run above the PMOS row and below the NMOS row. Nets in one row have spans apart.
set tracks_m {N3 {N2 B1} N1}
set tracks_u {SUM VCO_EN P1 P2 P3 BAND3 BAND2 BAND1 BAND0}
set tracks_l {BAND3 BAND2 BAND1 BAND0 VCO_EN ENB Q1 Q2 Q3 NBN}

# Channel between the rows: y = 0 is the NMOS row's diffusion top
set yN 0.0
set yP [expr {2.0 + ([llength $tracks_m] - 1) * $mpitch}]
set i 0
foreach row $tracks_m {
    foreach t $row { set ytrk(m:$t) [expr {$yP - 1.0 - $i * $mpitch}] }
    incr i
}

proc fmt {v} { return [format %.3f $v] }
proc r {layer x0 y0 x1 y1} {
    box [fmt $x0]um [fmt $y0]um [fmt $x1]um [fmt $y1]um
    paint $layer
}

# Keep every metal2 shape with its net; different nets must stay 0.14 um apart
set m2 {}
proc m2rect {net x0 y0 x1 y1} {
    global m2
    r metal2 $x0 $y0 $x1 $y1
    lappend m2 [list $net $x0 $y0 $x1 $y1]
}
proc check_m2 {} {
    global m2
    set n [llength $m2]
    set bad 0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $m2 $i] na ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $m2 $j] nb bx0 by0 bx1 by1
            if {$na eq $nb} continue
            if {$bx0 < $ax1 + 0.14 && $ax0 < $bx1 + 0.14 && $by0 < $ay1 + 0.14 && $ay0 < $by1 + 0.14} {
                puts "ring.tcl: metal2 of $na and $nb too close near ([fmt $ax0], [fmt $ay0])"
                incr bad
            }
        }
    }
    return $bad
}

# Draw vias centred on x y
proc via1 {net x y} {
    r metal1 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    m2rect $net [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {net x y} {
    m2rect $net [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    r metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y {h 0.22}} {
    r metal3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    r metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc vline {net x y0 y1} {
    global m2w
    set h [expr {$m2w / 2.0}]
    m2rect $net [expr {$x - $h}] [expr {min($y0, $y1)}] [expr {$x + $h}] [expr {max($y0, $y1)}]
}

# The track a terminal of side p (above the channel) or n (below) lands on, or none
proc trk {net side} {
    global ytrk
    if {[info exists ytrk(m:$net)]} { return m:$net }
    set key [expr {$side eq "p" ? "u:$net" : "l:$net"}]
    if {[info exists ytrk($key)]} { return $key }
    return ""
}

# Land a terminal on its track; a landing within 0.6 um of another joins it
proc land {key x} {
    global tspan ytrk tvias
    if {$key eq ""} return
    set net [lindex [split $key :] 1]
    set y $ytrk($key)
    if {[info exists tvias($key)]} {
        foreach xv $tvias($key) {
            if {abs($xv - $x) < 0.6} {
                m2rect $net [expr {min($x, $xv) - 0.14}] [expr {$y - 0.19}] [expr {max($x, $xv) + 0.14}] [expr {$y + 0.19}]
                return
            }
        }
    }
    lappend tvias($key) $x
    via2 $net $x $y
    span $key $x
}

# Stretch a track's span over x
proc span {key x} {
    global tspan
    if {[info exists tspan($key)]} {
        lassign $tspan($key) a b
        set tspan($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set tspan($key) [list $x $x]
    }
}

# Place a kit device centred on x y, gate contacts at both ends
proc dev {name type w l x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 guard 0 topc 1 botc 1
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0 * 0.005}]
    set cy [expr {($y0 + $y1) / 2.0 * 0.005}]
    move to [fmt [expr {$x - $cx}]]um [fmt [expr {$y - $cy}]]um
    select clear
}

# Small-row columns: {P-group N-group}; a group is {name type w l parts S D G}
proc grp {name type size s d g} {
    lassign $size w l parts
    return [list $name $type $w $l $parts $s $d $g]
}

proc bank_col {k b} {
    global tie sw
    return [list [grp T$k$b pfet_01v8 $tie N$k K$k$b BAND$b] [grp S$k$b nfet_01v8 [lindex $sw $b] VSS K$k$b BAND$b]]
}

proc colwidth {col} {
    global sp_part sp_row
    set np 1
    foreach d $col { set np [expr {max($np, [lindex $d 4])}] }
    return [expr {($np - 1) * $sp_part + $sp_row}]
}

proc inv_col {pn nn psize nsize ps ns d g} {
    return [list [grp $pn pfet_01v8 $psize $ps $d $g] [grp $nn nfet_01v8 $nsize $ns $d $g]]
}

# Tap strips with their diffusion and local interconnect; rails add the metal1
proc tapstrip {kind x0 y0 x1 y1} {
    if {$kind eq "n"} { set d nsubdiff; set c nsubdiffcont } else { set d psubdiff; set c psubdiffcont }
    r $d [expr {$x0 - 0.13}] [expr {$y0 - 0.13}] [expr {$x1 + 0.13}] [expr {$y1 + 0.13}]
    r locali [expr {$x0 - 0.09}] [expr {$y0 - 0.09}] [expr {$x1 + 0.09}] [expr {$y1 + 0.09}]
    r $c $x0 $y0 $x1 $y1
}

proc rail {kind x0 y0 x1 y1} {
    tapstrip $kind $x0 [expr {($y0 + $y1) / 2.0 - 0.085}] $x1 [expr {($y0 + $y1) / 2.0 + 0.085}]
    r viali [expr {$x0 + 0.5}] [expr {($y0 + $y1) / 2.0 - 0.085}] [expr {$x1 - 0.5}] [expr {($y0 + $y1) / 2.0 + 0.085}]
    r metal1 $x0 $y0 $x1 $y1
}

proc siderail {kind x0 y0 x1 y1} {
    tapstrip $kind [expr {($x0 + $x1) / 2.0 - 0.085}] $y0 [expr {($x0 + $x1) / 2.0 + 0.085}] $y1
    r viali [expr {($x0 + $x1) / 2.0 - 0.085}] [expr {$y0 + 0.5}] [expr {($x0 + $x1) / 2.0 + 0.085}] [expr {$y1 - 0.5}]
    r metal1 $x0 $y0 $x1 $y1
}

# Rise in metal4 from a metal2 end at x y to a track
proc riser {net x y key} {
    global ytrk
    via2 $net $x $y
    via3 $x $y 0.25
    r metal4 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$ytrk($key) + 0.25}]
    via3 $x $ytrk($key)
    span $key $x
}

# Draw a tap ring: the strip along the row, the outer rail, both sides, the rail under the
# matrices from xm, and a side rail at each matrix tap of this side
proc guard {kind side yRing yEdge xm yRail} {
    global xL xR mtaps
    set lo [expr {min($yRing, $yEdge)}]
    set hi [expr {max($yRing, $yEdge)}]
    tapstrip $kind $xL [expr {$yRing - 0.085}] $xR [expr {$yRing + 0.085}]
    rail $kind $xL [expr {$yEdge - 0.2}] $xR [expr {$yEdge + 0.2}]
    siderail $kind [expr {$xL - 0.2}] $lo [expr {$xL + 0.2}] $hi
    siderail $kind [expr {$xR - 0.2}] $lo [expr {$xR + 0.2}] $hi
    rail $kind [expr {$xm + 0.5}] [expr {$yRail - 0.2}] $xR [expr {$yRail + 0.2}]
    foreach t $mtaps {
        lassign $t s xt
        if {$s eq $side} { siderail $kind [expr {$xt - 0.2}] $lo [expr {$xt + 0.2}] $hi }
    }
}

# Label a port on metal
proc pin {name layer x y} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $name c $layer
    port make
}

# Draw a mirror matrix outward from the channel: one device a column, gates joined by bars
# between the rows and up the left side. Returns its right edge.
proc matrix {side type w l rows cols x0 edge} {
    global dnet mcols mgl
    set sd [expr {$l / 2.0 + 0.145}]
    switch $side {
        p  { lassign [list 1.0 0.32 0.485 VDD SUM] dir gp pe src gnet }
        n  { lassign [list -1.0 0.275 0.44 VSS NBN] dir gp pe src gnet }
        pb { lassign [list -1.0 0.32 0.485 VDD SUM] dir gp pe src gnet }
    }
    set px [expr {ceil(($l + 0.9) * 20 - 1e-6) / 20.0}]
    set py [expr {ceil(($w + 2 * $pe + 0.21) * 20 - 1e-6) / 20.0}]
    set y0 [expr {$edge + $dir * $w / 2.0}]
    set yfar [expr {$y0 + $dir * ($rows - 1) * $py}]
    set n [llength $cols]
    for {set c 0} {$c < $n} {incr c} {
        set d [lindex $cols $c]
        set x [expr {$x0 + $c * $px}]
        for {set k 0} {$k < $rows} {incr k} {
            set y [expr {$y0 + $dir * $k * $py}]
            dev ${d}_${c}_$k $type $w $l $x $y
            via1 $src [expr {$x - $sd}] $y
            via1 [dict get $dnet $d] [expr {$x + $sd}] $y
        }
        lappend mcols [list $side [dict get $dnet $d] [expr {$x + $sd}] [expr {$x - $sd}] $y0 $yfar]
    }
    set xr [expr {$x0 + ($n - 1) * $px + max(0.155, $l / 2.0)}]
    set xgl [expr {$x0 - $sd - 0.48}]
    set pad [expr {$w / 2.0 + $gp}]
    for {set k 0} {$k <= $rows} {incr k} {
        set sa [expr {$k == 0 ? -$pad - 0.115 : ($k - 1) * $py + $pad - 0.115}]
        set sb [expr {$k == $rows ? ($rows - 1) * $py + $pad + 0.115 : $k * $py - $pad + 0.115}]
        set ya [expr {$y0 + $dir * $sa}]
        set yb [expr {$y0 + $dir * $sb}]
        r metal1 [expr {$xgl - 0.15}] [expr {min($ya, $yb)}] $xr [expr {max($ya, $yb)}]
    }
    set ya [expr {$y0 - $dir * ($pad + 0.115)}]
    set yb [expr {$yfar + $dir * ($pad + 0.115)}]
    r metal1 [expr {$xgl - 0.15}] [expr {min($ya, $yb)}] [expr {$xgl + 0.15}] [expr {max($ya, $yb)}]
    lappend mgl [list $gnet $xgl [expr {$y0 - $dir * $pad}] $side]
    return [expr {$x0 + ($n - 1) * $px + $px / 2.0}]
}

# Build the cell; on any error leave no GDS and exit non-zero
file delete -force $out/ring.gds
if {[catch {uplevel #0 {
    # ---- mirror matrices ----
    puts "ring.tcl: drawing the mirror matrices"
    set gpp 0.32
    set gpn 0.275
    load ring -force
    set xM0 2.0
    set xPR $xM0
    set xNR $xM0
    set ytopP $yP
    set ybotN $yN
    set mcols {}
    set mgl {}
    # Keep a tap column between two matrices: no diffusion 15 um from its tap
    set mtaps {}
    foreach m $mats {
        lassign $m side type w l rows cols
        if {$side eq "pb"} continue
        set xr [expr {$side eq "p" ? $xPR : $xNR}]
        if {$xr != $xM0} {
            lappend mtaps [list $side [expr {$xr + 0.5}]]
            set xr [expr {$xr + 2.5}]
        }
        set xr [matrix $side $type $w $l $rows $cols $xr [expr {$side eq "p" ? $yP : $yN}]]
        if {$side eq "p"} { set xPR $xr } else { set xNR $xr }
    }
    foreach mc $mcols {
        lassign $mc side net xd xs y0 yfar
        if {$side eq "p"} { set ytopP [expr {max($ytopP, $yfar)}] } else { set ybotN [expr {min($ybotN, $yfar)}] }
    }

    # ---- small rows: PMOS above the channel, NMOS below, columns left to right ----
    # A group's parts sit side by side. Terminals on the far side of a row (VDD, VSS) go out
    # to the rails; the rest land on tracks.
    puts "ring.tcl: drawing the stage, bank and buffer rows"
    set cols {}
    foreach k {1 2 3} {
        set kin [expr {$k == 1 ? 3 : $k - 1}]
        lappend cols [inv_col MPI$k MNI$k $inv_p $inv_n P$k Q$k N$k N$kin] [list bank $k 3]
        switch $k {
            1 { lappend cols [inv_col MPB1 MNB1 $buf1_p $buf1_n VDD VSS B1 N1] }
            2 { lappend cols [inv_col MPD2 MND2 $dum_p $dum_n VDD VSS D2 N2] }
            3 { lappend cols [inv_col MPD3 MND3 $dum_p $dum_n VDD VSS D3 N3] }
        }
        lappend cols [list bank $k 2]
        switch $k {
            1 { lappend cols [inv_col MPB2 MNB2 $buf2_p $buf2_n VDD VSS OUT B1] }
            2 { lappend cols [inv_col MPE MNE $en_p $en_n VDD VSS ENB VCO_EN]
                lappend cols [list [grp MPH pfet_01v8 $hold_p VDD N2 VCO_EN] [grp MNH nfet_01v8 $hold_n VSS N1 ENB]] }
            3 { lappend cols [list [grp MPMK pfet_01v8 $park_p VDD SUM VCO_EN] [grp MNNK nfet_01v8 $park_n VSS NBN ENB]] }
        }
        lappend cols [list bank $k {1 0}]
    }

    # Column positions. A bank column of plates stands over the switch pair of its bottom bit,
    # 5 um from the last; the pairs of bits stacked above it come just before that pair.
    set x [expr {max($xPR, $xNR) + 2.5}]
    set lastK -100.0
    set wmaxP 0
    set wmaxN 0
    set placed {}
    foreach col $cols {
        set group [list $col]
        if {[lindex $col 0] eq "bank"} {
            lassign $col - k bits
            set group {}
            set wsec 0.0
            foreach b [lreverse $bits] {
                set pc [bank_col $k $b]
                lappend group $pc
                if {$b != [lindex $bits 0]} { set wsec [expr {$wsec + [colwidth $pc]}] }
            }
            set x [expr {max($x, $lastK + $colpitch - 0.22 - $wsec)}]
            lappend bankcols($k) $bits
        }
        foreach pc $group {
            lappend placed [list $x {*}$pc]
            if {[string match T* [lindex $pc 0 0]]} {
                regexp {T(\d)(\d)} [lindex $pc 0 0] - k b
                set kcol($k,$b) [expr {$x + 0.22}]
                set lastK $kcol($k,$b)
            }
            foreach d $pc {
                lassign $d name type w l parts
                if {[string match p* $type]} { set wmaxP [expr {max($wmaxP, $w)}] } else { set wmaxN [expr {max($wmaxN, $w)}] }
            }
            set x [expr {$x + [colwidth $pc]}]
        }
    }
    set xEnd $x

    # Static tracks above the PMOS row and below the NMOS row, then the rails
    set yUtop [expr {$yP + $wmaxP + 0.9 + ([llength $tracks_u] - 1) * $tpitch}]
    set i 0
    foreach t $tracks_u { set ytrk(u:$t) [expr {$yUtop - $i * $tpitch}]; incr i }
    set yLtop [expr {$yN - $wmaxN - 0.9}]
    set i 0
    foreach t $tracks_l { set ytrk(l:$t) [expr {$yLtop - $i * $tpitch}]; incr i }
    set yRailP [expr {$yUtop + 1.3}]
    set yRailN [expr {$yLtop - ([llength $tracks_l] - 1) * $tpitch - 0.9}]

    # Draw the matrices of the well under the NMOS row: drains gather on a bar above them
    set xI [expr {max($xNR, $xPR + 0.5) + 3.5}]
    set yI [expr {$yRailN - 3.2}]
    set islands {}
    foreach m $mats {
        lassign $m side type w l rows cols
        if {$side ne "pb"} continue
        set x0 $xI
        set xI [matrix pb $type $w $l $rows $cols $x0 $yI]
        lappend islands [list $x0 $xI [lindex $mcols end 5] $w $l]
        set ybotN [expr {min($ybotN, [lindex $mcols end 5] - $w / 2.0 - 2.2)}]
        set xI [expr {$xI + 2.5}]
    }

    # Draw each group; a group of parts joins its sources on the far via row, its drains on the near one
    foreach pl $placed {
        lassign $pl x pd nd
        foreach d [list $pd $nd] side {p n} {
            lassign $d name type w l parts s dn g
            set sd [expr {$l / 2.0 + 0.145}]
            if {$side eq "p"} {
                set edge $yP
                set dir 1.0
                set yg [expr {$yP - $gpp}]
                set rail VDD
                set yrail $yRailP
            } else {
                set edge $yN
                set dir -1.0
                set yg [expr {$yN + $gpn}]
                set rail VSS
                set yrail $yRailN
            }
            set y [expr {$edge + $dir * $w / 2.0}]
            # A gate on a static net takes the pads away from the channel
            if {[trk $g $side] ne "" && ![string match m:* [trk $g $side]]} { set yg [expr {2 * $y - $yg}] }
            set near [expr {$edge + $dir * 0.21}]
            set far [expr {$parts > 1 ? $edge + $dir * ($w - 0.21) : $near}]
            if {$parts > 1 && $w < 0.84} { error "$name: parts need w >= 0.84 um for two via rows" }
            set xl [expr {$x + ($parts - 1) * $sp_part}]
            set xg [expr {$xl + $sd + 0.45}]
            for {set i 0} {$i < $parts} {incr i} {
                set xi [expr {$x + $i * $sp_part}]
                dev [expr {$parts > 1 ? "${name}_$i" : $name}] $type $w $l $xi $y
                via1 $s [expr {$xi - $sd}] $far
                via1 $dn [expr {$xi + $sd}] $near
                # Widen the idle gate pad to the minimum area
                set yi [expr {2 * $y - $yg}]
                set ext [expr {$yi > $y ? 0.09 : -0.09}]
                r metal1 [expr {$xi - 0.145}] [expr {$yi - 0.115 + min($ext, 0)}] [expr {$xi + 0.145}] [expr {$yi + 0.115 + max($ext, 0)}]
            }
            if {$parts > 1} {
                m2rect $s [expr {$x - $sd - 0.14}] [expr {$far - 0.14}] [expr {$xl - $sd + 0.14}] [expr {$far + 0.14}]
                m2rect $dn [expr {$x + $sd - 0.14}] [expr {$near - 0.14}] [expr {$xl + $sd + 0.14}] [expr {$near + 0.14}]
            }
            # Join the gate pads to the via beside the last drain
            r metal1 [expr {$x - 0.145}] [expr {$yg - 0.115}] [expr {$xg + 0.14}] [expr {$yg + 0.115}]
            via1 $g $xg $yg
            set term($name) [list [expr {$x - $sd}] $far [expr {$x + $sd}] $near $xg $yg $side $s $dn $g $rail $yrail $parts]
        }
    }

    # Wire each column: nets shared across the channel run straight from the PMOS to the NMOS terminal
    foreach pl $placed {
        lassign $pl x pd nd
        set pn [lindex $pd 0]
        set nn [lindex $nd 0]
        lassign $term($pn) pxs pys pxd pyd pxg pyg - ps pdn pg - - pparts
        lassign $term($nn) nxs nys nxd nyd nxg nyg - ns ndn ng - - nparts
        set shareD [expr {$pdn eq $ndn}]
        set shareG [expr {$pg eq $ng && $pparts == $nparts && [string match m:* [trk $pg p]]}]
        if {$shareD} {
            vline $pdn $pxd $pyd $nyd
            land [trk $pdn p] $pxd
            # A shared static drain goes on from the NMOS side to its track below
            set key [trk $ndn n]
            if {[string match l:* $key]} {
                vline $ndn $nxd $nyd $ytrk($key)
                land $key $nxd
            }
        }
        if {$shareG} {
            vline $pg $pxg $pyg $nyg
            land [trk $pg p] $pxg
        }
        foreach name [list $pn $nn] {
            lassign $term($name) xs ys xd yd xg yg side s dn g rail yrail
            foreach net [list $s $dn $g] xt [list $xs $xd $xg] yt [list $ys $yd $yg] kind {s d g} {
                if {($kind eq "d" && $shareD) || ($kind eq "g" && $shareG)} continue
                if {$net eq $rail} {
                    vline $net $xt $yt $yrail
                    via1 $net $xt $yrail
                    continue
                }
                set key [trk $net $side]
                if {$key eq ""} { error "no track for $net" }
                vline $net $xt $yt $ytrk($key)
                land $key $xt
            }
        }
    }

    # ---- band banks: columns of plates over their switch pairs, bits stacked bottom up ----
    puts "ring.tcl: drawing the band banks"
    lassign $mim mw ml
    set ma [expr {$mw / 2.0 + 0.93}]
    set mb [expr {$ml / 2.0 + 0.2}]
    set ystep [expr {$ml + 0.84}]
    set yTab [expr {$yRailP + 1.2}]
    set yBar [expr {$yTab - 0.3}]
    set ytopB 0
    foreach k {1 2 3} {
        set bx0 1e9
        set bx1 -1e9
        foreach bits $bankcols($k) {
            # Centre the plates so the bottom bit's K line lands between plate and contact strip
            set xc [expr {$kcol($k,[lindex $bits 0]) - 0.9}]
            set yt $yTab
            foreach b $bits {
                set xK $kcol($k,$b)
                set y0 [expr {$yt + 0.9 + $mb}]
                set n [lindex $mim_n $b]
                for {set u 0} {$u < $n} {incr u} {
                    set yu [expr {$y0 + $u * $ystep}]
                    box 0 0 0 0
                    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C$k${b}_$u w $mw l $ml
                    select cell C$k${b}_$u
                    move to [fmt [expr {$xc - $ma}]]um [fmt [expr {$yu - $mb}]]um
                    select clear
                }
                set ylast [expr {$y0 + ($n - 1) * $ystep}]
                # Merge the bit's bottom plates and hang the tab under them, out to its K line
                r metal3 [expr {$xc - $ma}] [expr {$yt - 0.3}] [expr {$xc + $ma}] [expr {$ylast + $mb}]
                r metal3 [expr {min($xc - $ma, $xK - 0.3)}] [expr {$yt - 0.3}] [expr {max($xc + $ma, $xK + 0.3)}] [expr {$yt + 0.3}]
                vline K$k$b $xK $yP $yt
                via2 K$k$b $xK $yt
                # The next bit's tab keeps 1.34 um from this bit's MIM
                set ytop $ylast
                set yt [expr {$ylast + $mb + 1.5}]
            }
            # Join the top plates
            r metal4 [expr {$xc - $ma + 0.53}] [expr {$yBar - 0.5}] [expr {$xc - $ma + $mw - 0.06}] [expr {$ytop + $ml / 2.0 - 0.3}]
            set bx0 [expr {min($bx0, $xc - $ma + 0.53)}]
            set bx1 [expr {max($bx1, $xc - $ma + $mw - 0.06)}]
            set ytopB [expr {max($ytopB, $ytop + $mb)}]
        }
        r metal4 $bx0 [expr {$yBar - 1.1}] $bx1 [expr {$yBar - 0.5}]
        # Bring the node down to its track
        set xs [expr {$bx0 + 0.5}]
        r metal4 [expr {$xs - 0.3}] [expr {$ytrk(m:N$k) - 0.25}] [expr {$xs + 0.3}] [expr {$yBar - 0.5}]
        via3 $xs $ytrk(m:N$k)
        span m:N$k $xs
    }

    # ---- wells, taps, rails ----
    set xL 1e9
    foreach g $mgl { set xL [expr {min($xL, [lindex $g 1] - 1.2)}] }
    set yTopP [expr {max($ytopP + 1.6, $ytopB + 1.0)}]
    set yBotN [expr {$ybotN - 1.4}]

    # Matrix drains and gates to their tracks, sources to the rails
    foreach mc $mcols {
        lassign $mc side net xd xs y0 yfar
        if {$side eq "pb"} continue
        set key [trk $net [expr {$side eq "p" ? "p" : "n"}]]
        vline $net $xd [expr {min($y0, $yfar, $ytrk($key))}] [expr {max($y0, $yfar, $ytrk($key))}]
        land $key $xd
        set yr [expr {$side eq "p" ? $yTopP : $yBotN}]
        set src [expr {$side eq "p" ? "VDD" : "VSS"}]
        vline $src $xs $y0 $yr
        via1 $src $xs $yr
    }
    foreach g $mgl {
        lassign $g net x y side
        via1 $net $x $y
        if {$side eq "pb"} continue
        set key [trk $net $side]
        vline $net $x $y $ytrk($key)
        land $key $x
    }

    # Well under the NMOS row: drains on a bar, sources down to its rail, both brought up in
    # metal4 (drains to NBN's track, gate to SUM's, the well's rail to the PMOS row's VDD rail)
    foreach isl $islands {
        lassign $isl x0 x1 yfar w l
        set ybar [expr {$yI + 0.9}]
        set yrail [expr {$yfar - $w / 2.0 - 1.1}]
        set xa 1e9
        set xb -1e9
        foreach mc $mcols {
            lassign $mc side net xd xs y0 yf
            if {$side ne "pb" || $xd < $x0 || $xd > $x1} continue
            vline $net $xd $yf $ybar
            vline VDD $xs $y0 $yrail
            via1 VDD $xs $yrail
            set xa [expr {min($xa, $xd)}]
            set xb [expr {max($xb, $xd)}]
        }
        m2rect NBN [expr {$xa - 0.14}] [expr {$ybar - 0.14}] [expr {$xb + 0.14}] [expr {$ybar + 0.14}]
        # Drains: up from the bar's right end
        set xn [expr {$xb + 0.7}]
        m2rect NBN [expr {$xb - 0.14}] [expr {$ybar - 0.14}] [expr {$xn + 0.14}] [expr {$ybar + 0.14}]
        riser NBN $xn $ybar l:NBN
        # Gate: from the left bar's top up to SUM's track
        foreach g $mgl {
            lassign $g net xg yg side
            if {$side ne "pb" || $xg < $x0 - 1.5 || $xg > $x1} continue
            set xs [expr {$xg - 0.7}]
            m2rect SUM [expr {$xs - 0.14}] [expr {$yg - 0.14}] [expr {$xg + 0.14}] [expr {$yg + 0.14}]
            riser SUM $xs $yg u:SUM
        }
        # Well and its tap ring; the rail's VDD joins the PMOS row's rail in metal4, left of the banks
        set ix0 [expr {$x0 - 2.2}]
        set ix1 [expr {$x1 + 1.7}]
        set iy1 [expr {$yI + 1.5}]
        r nwell [expr {$ix0 - 0.4}] [expr {$yrail - 0.6}] [expr {$ix1 + 0.4}] [expr {$iy1 + 0.4}]
        tapstrip n $ix0 [expr {$iy1 - 0.085}] $ix1 [expr {$iy1 + 0.085}]
        rail n $ix0 [expr {$yrail - 0.2}] $ix1 [expr {$yrail + 0.2}]
        siderail n [expr {$ix0 - 0.2}] $yrail [expr {$ix0 + 0.2}] $iy1
        siderail n [expr {$ix1 - 0.2}] $yrail [expr {$ix1 + 0.2}] $iy1
        set xv [expr {$ix0 - 0.9}]
        if {$xv < $xPR + 0.8} { error "the well's VDD strap misses the PMOS row's rail" }
        r metal1 [expr {$xv - 0.2}] [expr {$yrail - 0.2}] [expr {$ix0 + 0.2}] [expr {$yrail + 0.2}]
        via1 VDD $xv $yrail
        via2 VDD $xv [expr {$yrail + 0.6}]
        vline VDD $xv $yrail [expr {$yrail + 0.6}]
        via3 $xv [expr {$yrail + 0.6}] 0.25
        r metal4 [expr {$xv - 0.3}] [expr {$yrail + 0.35}] [expr {$xv + 0.3}] [expr {$yRailP - 0.25}]
        via3 $xv [expr {$yRailP - 0.5}] 0.25
        via2 VDD $xv [expr {$yRailP - 0.5}]
        vline VDD $xv [expr {$yRailP - 0.5}] $yRailP
        via1 VDD $xv $yRailP
    }

    # ---- tracks ----
    puts "ring.tcl: drawing the tracks, wells and taps"
    # Join each static net's upper and lower tracks beyond the last column
    set xj [expr {$xEnd + 0.5}]
    foreach t $tracks_u {
        if {![info exists ytrk(l:$t)]} continue
        via2 $t $xj $ytrk(u:$t)
        via2 $t $xj $ytrk(l:$t)
        vline $t $xj $ytrk(u:$t) $ytrk(l:$t)
        span u:$t $xj
        span l:$t $xj
        set xj [expr {$xj + 0.6}]
    }
    set xR [expr {$xj + 0.5}]
    foreach {where rows} [list m $tracks_m u $tracks_u l $tracks_l] {
        foreach row $rows {
            set ends {}
            foreach t $row {
                if {![info exists tspan($where:$t)]} { error "track $where:$t has no terminal" }
                lassign $tspan($where:$t) a b
                set b [expr {max($b, $a + 0.6)}]
                foreach {c d u} $ends {
                    if {$a - 0.3 < $d + 0.6 && $c - 0.3 < $b + 0.6} { error "tracks $u and $t overlap in one row" }
                }
                lappend ends $a $b $t
                set y $ytrk($where:$t)
                r metal3 [expr {$a - 0.3}] [expr {$y - $tw / 2.0}] [expr {$b + 0.3}] [expr {$y + $tw / 2.0}]
            }
        }
    }

    # NWell and its ring: rails on top, both sides and under the PMOS row
    set yRingP [expr {$yP - 1.15}]
    r nwell [expr {$xL - 0.4}] [expr {$yRingP - 0.45}] [expr {$xR + 0.4}] [expr {$yTopP + 0.4}]
    guard n p $yRingP $yTopP $xPR $yRailP

    # Substrate ring: rails at the bottom, both sides and under the NMOS row
    set yRingN [expr {$yN + 1.15}]
    guard p n $yRingN $yBotN $xNR $yRailN

    # ---- ports on metal ----
    pin VDD metal1 [expr {($xL + $xR) / 2.0}] [expr {$yTopP + 0.15}]
    pin VSS metal1 [expr {($xL + $xR) / 2.0}] [expr {$yBotN - 0.15}]
    foreach t {SUM BAND3 BAND2 BAND1 BAND0 VCO_EN} {
        pin $t metal3 [expr {[lindex $tspan(u:$t) 0] - 0.15}] $ytrk(u:$t)
    }
    pin OUT metal2 [lindex $term(MPB2) 2] [expr {($yP + $yN) / 2.0}]

    # ---- inner nets named, for the benches' probes ----
    foreach key {m:N1 m:N2 m:N3 u:P1 l:Q1 l:NBN} {
        set net [lindex [split $key :] 1]
        box [fmt [expr {[lindex $tspan($key) 0] - 0.15}]]um [fmt $ytrk($key)]um [fmt [expr {[lindex $tspan($key) 0] - 0.15}]]um [fmt $ytrk($key)]um
        label $net c metal3
    }

    puts "ring.tcl: checking metal2 between nets"
    set bad [check_m2]
    if {$bad > 0} { error "$bad metal2 conflicts" }

    # ---- save ----
    select top cell
    lassign [box values] x0 y0 x1 y1
    puts "ring.tcl: drawn [fmt [expr {($x1 - $x0) * 0.005}]] x [fmt [expr {($y1 - $y0) * 0.005}]] um in Magic's layers"
    file mkdir $out
    gds write $out/ring.gds
    puts "ring.tcl: wrote $out/ring.gds"
}} err]} {
    puts "ring.tcl: failed: $err"
    file delete -force $out/ring.gds
    exit 1
}
quit -noprompt
