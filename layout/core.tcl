# ------------------------------------------------------------------------------
# core.tcl   Magic layout of the first integrator core
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set out  [file join $root build layout]
file mkdir $out
cd $out
drc off
snap internal

set gate_to_contact [dict get $sg13g2::ruleset gate_to_diffcont]
set gate_to_poly    [dict get $sg13g2::ruleset gate_to_polycont]

# ==============================================================================
# Geometry
# ==============================================================================

set track_pitch  0.8
set riser_pitch  0.5
set device_gap   0.4
set ring_gap     0.6
set ring_width   0.6
set group_gap    2.0
set channel_gap  1.0

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Pads run 0.3 along orient (v or h) and 0.2 across, around a 0.2 cut.
# Via1 needs 0.01 of Metal1 on every side, so its pads are wider.
proc via {level x y {orient v}} {
    set across [expr {$level == 1 ? 0.11 : 0.1}]
    set along  [expr {$level == 1 ? 0.16 : 0.15}]
    if {$orient eq "v"} {set hx $across; set hy $along} else {set hx $along; set hy $across}
    foreach layer [list metal$level metal[expr {$level + 1}]] {
        rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vias from metal$from up to Metal4, with pads of the minimum area between.
# A pad with drop 1 hangs below the via, away from the device above it.
proc stack {x y from {drop 0} {orient v}} {
    for {set level $from} {$level < 4} {incr level} {
        if {$level > $from} {
            if {$drop} {
                rect metal$level [expr {$x - 0.15}] [expr {$y - 0.39}] [expr {$x + 0.15}] [expr {$y + 0.11}]
            } else {
                rect metal$level [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
            }
        }
        via $level $x $y $orient
        set orient v
    }
}

proc riser {net x y from {drop 0} {orient v}} {
    stack $x $y $from $drop $orient
    lappend ::risers [list $net $x $y]
}

proc value {size} {
    return [string trimright $size u]
}

# ==============================================================================
# Devices
# ==============================================================================

# New instances start apart, because Magic refuses two equal cells on one spot.
proc stage {} {
    incr ::staged
    box values [expr {-1000 - 100 * $::staged}] 1000 [expr {-1000 - 100 * $::staged}] 1000
}

proc mos {name type w l ng nets} {
    global dev
    set finger [expr {[value $w] / $ng}]
    if {$ng > 1 && $finger < 1.5} {error "$name: fingers under 1.5 um leave no room for two straps"}
    # Shortened drain and source vias keep Metal2 clear of the gate bar;
    # a single finger is wired on Metal1, where its small pads leave room.
    if {$ng > 1} {
        set vias {viasrc 80 viadrn 80}
    } else {
        set vias {viasrc 0 viadrn 0 viagate 0}
    }
    stage
    magic::gencell sg13g2::sg13_lv_$type $name w $finger l [value $l] nf $ng conn_gates 1 {*}$vias
    set dev($name) [dict create kind mos type $type w $finger l [value $l] nf $ng nets $nets]
    measure $name
}

# Input pair as one row of fingers with separate gates and a dummy at each end
proc pair {namea nameb w l ng netsa netsb} {
    global dev
    if {$ng % 4} {error "$namea and $nameb: ABBA order needs a finger count divisible by 4"}
    set finger [expr {[value $w] / $ng}]
    set nf [expr {2 * $ng + 2}]
    stage
    magic::gencell sg13g2::sg13_lv_pmos $namea w $finger l [value $l] nf $nf conn_gates 0 \
        viasrc 80 viadrn 80
    set dev($namea) [dict create kind pair type pmos w $finger l [value $l] nf $nf \
        nets $netsa other $netsb]
    measure $namea
}

proc cap {name w l nets} {
    global dev
    stage
    magic::gencell sg13g2::cap_cmim $name w [value $w] l [value $l]
    set dev($name) [dict create kind cap nets $nets]
    measure $name
}

proc measure {name} {
    global dev
    select cell $name
    dict set dev($name) bbox [box values]
}

# Outline that the device and its pins keep clear of
proc footprint {name} {
    global dev gate_to_contact
    lassign [dict get $dev($name) bbox] x1 y1 x2 y2
    set kind [dict get $dev($name) kind]
    if {$kind eq "cap"} {
        return [list $x1 [expr {$y1 - 3.0}] $x2 $y2]
    }
    if {$kind eq "pair"} {
        return [list [expr {$x1 - 0.15}] [expr {$y1 - 0.8}] [expr {$x2 + 0.15}] [expr {$y2 + 0.6}]]
    }
    if {[dict get $dev($name) nf] == 1} {
        set pitch [expr {[dict get $dev($name) l] + 2 * $gate_to_contact}]
        set half [expr {max(($x2 - $x1) / 2.0, $pitch / 2.0 + 0.75) + 0.15}]
        set cx [expr {($x1 + $x2) / 2.0}]
        return [list [expr {$cx - $half}] [expr {$y1 - 0.45}] [expr {$cx + $half}] [expr {$y2 + 0.15}]]
    }
    return [list [expr {$x1 - 0.15}] [expr {$y1 - 0.45}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]]
}

# Moves the device so that its footprint starts at x with its bottom at y.
proc place {name x y} {
    global dev
    lassign [footprint $name] fx1 fy1
    lassign [dict get $dev($name) bbox] x1 y1
    select cell $name
    move to [grid [expr {$x + $x1 - $fx1}]] [grid [expr {$y + $y1 - $fy1}]]
    measure $name
}

# ==============================================================================
# Device wiring
# ==============================================================================

# Strips are numbered from the left; even strips are drains.
proc strip {name k} {
    global dev gate_to_contact
    lassign [dict get $dev($name) bbox] x1 y1 x2 y2
    set pitch [expr {[dict get $dev($name) l] + 2 * $gate_to_contact}]
    return [expr {($x1 + $x2) / 2.0 + ($k - [dict get $dev($name) nf] / 2.0) * $pitch}]
}

proc finger {name f} {
    return [expr {([strip $name $f] + [strip $name [expr {$f + 1}]]) / 2.0}]
}

proc centre {name} {
    global dev
    lassign [dict get $dev($name) bbox] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Row of gate contacts above (side 1) or below (side -1) the fingers
proc gate_row {name side} {
    global dev gate_to_poly
    lassign [centre $name] cx cy
    return [expr {$cy + $side * ([dict get $dev($name) w] / 2.0 + $gate_to_poly)}]
}

# Metal3 strap at height y over the listed strips, with a Via2 on each
proc strap {name y strips} {
    set xs {}
    foreach k $strips {
        set x [strip $name $k]
        via 2 $x $y
        lappend xs $x
    }
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}

proc wire {name} {
    global dev
    switch [dict get $dev($name) kind] {
        mos  {wire_mos $name}
        pair {wire_pair $name}
        cap  {wire_cap $name}
    }
}

proc wire_mos {name} {
    global dev
    lassign [dict get $dev($name) nets] drain gate source
    set nf [dict get $dev($name) nf]
    set w  [dict get $dev($name) w]
    lassign [centre $name] cx cy
    set below [gate_row $name -1]

    if {$nf == 1} {
        set left  [strip $name 0]
        set right [strip $name 1]
        rect metal1 [expr {$left - 0.8}] [expr {$cy - 0.1}] $left [expr {$cy + 0.1}]
        rect metal1 $right [expr {$cy - 0.1}] [expr {$right + 0.8}] [expr {$cy + 0.1}]
        # Gate contacts padded to the minimum Metal1 area
        foreach side {1 -1} {
            set y [gate_row $name $side]
            rect metal1 [expr {$cx - 0.25}] [expr {$y - 0.105}] [expr {$cx + 0.25}] [expr {$y + 0.105}]
        }
        riser $drain  [expr {$left - 0.6}]  $cy 1
        riser $source [expr {$right + 0.6}] $cy 1
        riser $gate   $cx $below 1 1 h
        return
    }

    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} {lappend sources $k} else {lappend drains $k}
    }
    set ydrain  [expr {$cy + $w / 4.0}]
    set ysource [expr {$cy - $w / 4.0}]
    strap $name $ydrain $drains
    strap $name $ysource $sources
    riser $drain  [expr {$cx - 0.6}] $ydrain 3
    riser $source [expr {$cx + 0.6}] $ysource 3
    riser $gate   $cx $below 2 1 h
}

# Drain strips in ABBA order give both halves one centroid.
proc wire_pair {name} {
    global dev
    lassign [dict get $dev($name) nets] drain_a gate_a tail
    lassign [dict get $dev($name) other] drain_b gate_b
    set nf [dict get $dev($name) nf]
    set w  [dict get $dev($name) w]
    lassign [centre $name] cx cy

    set tails [list 0 $nf]
    set drains_a {}
    set drains_b {}
    set gates_a {}
    set gates_b {}
    for {set k 1} {$k < $nf} {incr k} {
        if {$k % 2} {lappend tails $k; continue}
        set order [expr {($k / 2 - 1) % 4}]
        if {$order == 0 || $order == 3} {
            lappend drains_a $k
            lappend gates_a [expr {$k - 1}] $k
        } else {
            lappend drains_b $k
            lappend gates_b [expr {$k - 1}] $k
        }
    }

    set ya [expr {$cy + $w / 3.0}]
    set yb [expr {$cy - $w / 3.0}]
    strap $name $cy [lsort -integer $tails]
    strap $name $ya $drains_a
    strap $name $yb $drains_b

    # Gate pads grow outwards to the minimum Metal2 area
    set above [gate_row $name 1]
    set below [gate_row $name -1]
    for {set f 0} {$f < $nf} {incr f} {
        set x [finger $name $f]
        rect metal2 [expr {$x - 0.105}] $above [expr {$x + 0.105}] [expr {$above + 0.6}]
        rect metal2 [expr {$x - 0.105}] [expr {$below - 0.6}] [expr {$x + 0.105}] $below
    }
    foreach {gates y} [list $gates_a $above $gates_b $below] {
        set xs {}
        foreach f $gates {
            set x [finger $name $f]
            via 2 $x $y
            lappend xs $x
        }
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
    }

    riser $gate_a  [expr {$cx - 1.2}] $above 3
    riser $gate_b  [expr {$cx + 1.2}] $below 3
    riser $drain_a [expr {$cx - 0.6}] $ya 3
    riser $drain_b [expr {$cx + 0.6}] $yb 3
    riser $tail    $cx $cy 3

    # Dummy gates to the tail
    riser $tail [finger $name 0] $below 2 1
    riser $tail [finger $name [expr {$nf - 1}]] $below 2 1
}

# Bottom plate leaves on a Metal5 tab, top plate on TopMetal1 and TopVia1.
proc wire_cap {name} {
    global dev
    lassign [dict get $dev($name) nets] top bottom
    lassign [dict get $dev($name) bbox] x1 y1 x2 y2
    lassign [centre $name] cx cy

    set xb [expr {$cx - 2.5}]
    rect metal5 [expr {$xb - 0.3}] [expr {$y1 - 1.2}] [expr {$xb + 0.3}] [expr {$y1 + 0.3}]
    via 4 $xb [expr {$y1 - 0.9}]
    lappend ::risers [list $bottom $xb [expr {$y1 - 0.9}]]

    set xt [expr {$cx + 2.5}]
    rect metal6 [expr {$xt - 0.82}] [expr {$y1 - 2.6}] [expr {$xt + 0.82}] $cy
    rect metal5 [expr {$xt - 0.5}] [expr {$y1 - 2.9}] [expr {$xt + 0.5}] [expr {$y1 - 1.3}]
    rect via5   [expr {$xt - 0.31}] [expr {$y1 - 2.23}] [expr {$xt + 0.31}] [expr {$y1 - 1.61}]
    via 4 $xt [expr {$y1 - 2.65}]
    lappend ::risers [list $top $xt [expr {$y1 - 2.65}]]
}

# ==============================================================================
# Rows, rings and channels
# ==============================================================================

# Devices stand in rows, each over a channel of Metal5 tracks, one track a net.
# Metal3 straps join the fingers, a Metal4 riser takes each terminal down to
# its track, and Metal4 spines join the tracks of a net from row to row.

# Each group is {tap net devices}: tap is n (ntap ring in an n-well), p (ptap
# ring) or - (no ring). Devices sit on one baseline, left to right, gap
# apart, from x = 0 or centred on centre.
proc row {groups {gap ""} {centre ""}} {
    global dev cursor device_gap ring_gap ring_width group_gap channel_gap
    set ::risers {}
    if {$gap eq ""} {set gap $device_gap}
    set margin [expr {$ring_gap + $ring_width}]

    set height 0
    set width [expr {-$group_gap}]
    foreach group $groups {
        set names [lindex $group 2]
        foreach name $names {
            lassign [footprint $name] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
            set width [expr {$width + $x2 - $x1}]
        }
        set width [expr {$width + ([llength $names] - 1) * $gap + 2 * $margin + $group_gap}]
    }
    set base [expr {$cursor - $margin - $height}]

    set x [expr {$centre eq "" ? 0 : $centre - $width / 2.0}]
    foreach group $groups {
        lassign $group tap net names
        set left [expr {$x + $margin}]
        set x $left
        foreach name $names {
            place $name $x $base
            lassign [footprint $name] x1 y1 x2 y2
            set x [expr {$x2 + $gap}]
        }
        set right [expr {$x - $gap}]
        foreach name $names {wire $name}
        if {$tap ne "-"} {
            ring $tap $net [expr {$left - $ring_gap}] [expr {$base - $ring_gap}] \
                [expr {$right + $ring_gap}] [expr {$base + $height + $ring_gap}]
        }
        set x [expr {$right + $margin + $group_gap}]
    }
    set cursor [channel [expr {$base - $margin - $channel_gap}]]
}

# Tap ring outside the box, tied to its net by a riser at the lower left
proc ring {tap net x1 y1 x2 y2} {
    global ring_width
    set w $ring_width
    set ox1 [expr {$x1 - $w}]
    set oy1 [expr {$y1 - $w}]
    set ox2 [expr {$x2 + $w}]
    set oy2 [expr {$y2 + $w}]
    if {$tap eq "n"} {
        rect nwell [expr {$ox1 - 0.4}] [expr {$oy1 - 0.4}] [expr {$ox2 + 0.4}] [expr {$oy2 + 0.4}]
        set diff nsd
        set contact nsc
    } else {
        set diff psd
        set contact psc
    }
    foreach band [list [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] \
                       [list $ox1 $oy1 $x1 $oy2] [list $x2 $oy1 $ox2 $oy2]] {
        lassign $band bx1 by1 bx2 by2
        rect $diff $bx1 $by1 $bx2 $by2
        rect metal1 $bx1 $by1 $bx2 $by2
        rect $contact [expr {$bx1 + 0.15}] [expr {$by1 + 0.15}] [expr {$bx2 - 0.15}] [expr {$by2 - 0.15}]
    }
    riser $net [expr {$ox1 + 0.6}] [expr {($oy1 + $y1) / 2.0}] 1
}

proc channel {top} {
    global track_pitch riser_pitch tracks netorder
    set xs [lsort -real [lmap r $::risers {lindex $r 1}]]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < $riser_pitch - 0.001} {error "risers at $a and $b are too close"}
    }

    lappend ::all_risers {*}$::risers
    set nets [lsort -unique [lmap r $::risers {lindex $r 0}]]
    set y $top
    foreach net $netorder {
        if {$net ni $nets} continue
        set y [expr {$y - $track_pitch}]
        set xs {}
        foreach r $::risers {
            lassign $r rnet x ytop
            if {$rnet ne $net} continue
            rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$ytop + 0.15}]
            lappend ::columns [list $x [expr {$y - 0.15}] [expr {$ytop + 0.4}]]
            via 4 $x $y
            lappend xs $x
        }
        lappend tracks($net) [list $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return [expr {$y - $track_pitch}]
}

# A spine joins the tracks of one net across the rows between them. It takes
# the free place nearest the middle of its risers, clear of every riser and
# spine beside it, so that the tracks stay short.
proc spine_place {net ylow yhigh} {
    global columns riser_pitch
    set xs [lsort -real [lmap r $::all_risers {
        if {[lindex $r 0] ne $net} continue
        lindex $r 1
    }]]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    for {set step 0} {$step < 4000} {incr step} {
        set x [grid [expr {$middle + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.05}]]
        set free 1
        foreach column $columns {
            lassign $column cx cy1 cy2
            if {$cy2 < $ylow - 0.5 || $cy1 > $yhigh + 0.5} continue
            if {abs($x - $cx) < $riser_pitch + 0.1} {set free 0; break}
        }
        if {$free} {return $x}
    }
    error "no place for the spine of $net"
}

# Every net gets its label on its first track, and the ports their index.
proc spines {ports} {
    global tracks netorder columns
    foreach net $netorder {
        if {![info exists tracks($net)]} {
            if {$net ni $ports} continue
            set tracks($net) [list [list [expr {$::cursor - 0.5}] -2.0 -1.0]]
        }
        set ys [lmap track $tracks($net) {lindex $track 0}]
        set ylow  [tcl::mathfunc::min {*}$ys]
        set yhigh [tcl::mathfunc::max {*}$ys]
        if {[llength $ys] > 1} {
            set x [spine_place $net $ylow $yhigh]
            rect metal4 [expr {$x - 0.1}] [expr {$ylow - 0.4}] [expr {$x + 0.1}] [expr {$yhigh + 0.4}]
            lappend columns [list $x [expr {$ylow - 0.4}] [expr {$yhigh + 0.4}]]
        }
        foreach track $tracks($net) {
            lassign $track y x1 x2
            if {[llength $ys] > 1} {
                via 4 $x $y
                set x1 [expr {min($x1, $x)}]
                set x2 [expr {max($x2, $x)}]
            }
            rect metal5 [expr {$x1 - 0.3}] [expr {$y - 0.15}] [expr {$x2 + 0.3}] [expr {$y + 0.15}]
        }
        lassign [lindex $tracks($net) 0] y x1
        box values [grid [expr {$x1 - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x1 + 0.1}]] [grid [expr {$y + 0.1}]]
        label $net c metal5
        set index [lsearch $ports $net]
        if {$index >= 0} {port make [expr {$index + 1}]}
    }
}

proc new_cell {name} {
    global cursor tracks dev columns all_risers
    array unset tracks
    array unset dev
    set columns {}
    set all_risers {}
    set cursor 0
    cellname create $name
    load $name
}

proc write_cell {name} {
    select top cell
    writeall force $name {*}[cellname list children $name]
    gds write $name.gds
}

# ==============================================================================
# ota1
# ==============================================================================

proc ota1 {} {
    global netorder
    new_cell ota1

    set ports {INP INN OUTP OUTN VCM VBP VBPC VBNC VBN MODE MODEB P1 P1B P2 P2B VDDA VSS}
    # Track order, inputs farthest from outputs
    set netorder {INP INN VDDA VBP VBPC VBNC VBN VCM MODE MODEB P1 P1B P2 P2B TAIL
        SRCP SRCN SHIFTP SHIFTN BOOSTP BOOSTN PFAST PCFAST NFAST CMCTLP CMCTLN
        CMOUTP CMOUTN CTRL FOLDP FOLDN OUTP OUTN VSS}

    # Sizes as in the schematic; nets as drain, gate, source
    mos  MTAIL0     pmos  36u 1.5u  6 {TAIL VBP VDDA}
    mos  MTAIL1     pmos 108u 1.5u 18 {TAIL PFAST VDDA}
    pair MINP MINN        80u 0.35u 8 {FOLDN INP TAIL} {FOLDP INN}
    mos  MSP0       pmos  18u 1.5u  3 {SRCP VBP VDDA}
    mos  MSN0       pmos  18u 1.5u  3 {SRCN VBP VDDA}
    mos  MSP1       pmos  54u 1.5u  9 {SRCP PFAST VDDA}
    mos  MSN1       pmos  54u 1.5u  9 {SRCN PFAST VDDA}
    mos  MCPP0      pmos  30u 0.5u  3 {OUTP VBPC SRCP}
    mos  MCPN0      pmos  30u 0.5u  3 {OUTN VBPC SRCN}
    mos  MCPP1      pmos  90u 0.5u  9 {OUTP PCFAST SRCP}
    mos  MCPN1      pmos  90u 0.5u  9 {OUTN PCFAST SRCN}
    mos  MCNP       nmos  80u 1u    8 {OUTP BOOSTP FOLDP}
    mos  MCNN       nmos  80u 1u    8 {OUTN BOOSTN FOLDN}
    mos  MFP0       nmos  18u 3u    6 {FOLDP CTRL VSS}
    mos  MFN0       nmos  18u 3u    6 {FOLDN CTRL VSS}
    mos  MFP1       nmos  54u 3u   18 {FOLDP NFAST VSS}
    mos  MFN1       nmos  54u 3u   18 {FOLDN NFAST VSS}

    mos  MLSP       pmos  10u 2u    1 {VSS FOLDP SHIFTP}
    mos  MLSN       pmos  10u 2u    1 {VSS FOLDN SHIFTN}
    mos  MLSIP      pmos   2u 5u    1 {SHIFTP VBP VDDA}
    mos  MLSIN      pmos   2u 5u    1 {SHIFTN VBP VDDA}
    mos  MAP        nmos 0.5u 6u    1 {BOOSTP SHIFTP VSS}
    mos  MAN        nmos 0.5u 6u    1 {BOOSTN SHIFTN VSS}
    mos  MAIP       pmos   8u 5u    1 {BOOSTP VBP VDDA}
    mos  MAIN       pmos   8u 5u    1 {BOOSTN VBP VDDA}

    mos  MPFASTN    nmos 0.5u 0.13u 1 {PFAST MODE VBP}
    mos  MPFASTP    pmos   1u 0.13u 1 {PFAST MODEB VBP}
    mos  MPFASTOFF  pmos 0.5u 0.13u 1 {PFAST MODE VDDA}
    mos  MPCFASTN   nmos 0.5u 0.13u 1 {PCFAST MODE VBPC}
    mos  MPCFASTP   pmos   1u 0.13u 1 {PCFAST MODEB VBPC}
    mos  MPCFASTOFF pmos 0.5u 0.13u 1 {PCFAST MODE VDDA}
    mos  MNFAST     nmos 0.5u 0.13u 1 {NFAST MODE VBN}
    mos  MNFASTOFF  nmos 0.5u 0.13u 1 {NFAST MODEB VSS}

    mos  MOUTPN     nmos 0.5u 0.13u 1 {OUTP P1 CMOUTP}
    mos  MOUTPP     pmos   1u 0.13u 1 {OUTP P1B CMOUTP}
    mos  MCTLP      nmos 0.5u 0.13u 1 {CTRL P1 CMCTLP}
    mos  MVCMPN     nmos 0.5u 0.13u 1 {VCM P2 CMOUTP}
    mos  MVCMPP     pmos   1u 0.13u 1 {VCM P2B CMOUTP}
    mos  MVBNP      nmos 0.5u 0.13u 1 {VBN P2 CMCTLP}
    mos  MOUTNN     nmos 0.5u 0.13u 1 {OUTN P1 CMOUTN}
    mos  MOUTNP     pmos   1u 0.13u 1 {OUTN P1B CMOUTN}
    mos  MCTLN      nmos 0.5u 0.13u 1 {CTRL P1 CMCTLN}
    mos  MVCMNN     nmos 0.5u 0.13u 1 {VCM P2 CMOUTN}
    mos  MVCMNP     pmos   1u 0.13u 1 {VCM P2B CMOUTN}
    mos  MVBNN      nmos 0.5u 0.13u 1 {VBN P2 CMCTLN}
    mos  MVBNPP     pmos   1u 0.13u 1 {VBN P2B CMCTLP}
    mos  MVBNNP     pmos   1u 0.13u 1 {VBN P2B CMCTLN}

    # Top plate first
    cap  CCP 8.165u 8.165u {CTRL OUTP}
    cap  CSP 8.165u 8.165u {CMCTLP CMOUTP}
    cap  CCN 8.165u 8.165u {CTRL OUTN}
    cap  CSN 8.165u 8.165u {CMCTLN CMOUTN}

    # Placement, top row first; matched devices side by side
    row {
        {n VDDA {MSP1 MSN1 MSP0 MSN0 MTAIL0 MTAIL1 MAIP MAIN MLSIP MLSIN}}
    }
    row {
        {n VDDA {MCPP1 MCPN1 MCPP0 MCPN0 MPFASTP MPFASTOFF MPCFASTP MPCFASTOFF
                 MOUTPP MVCMPP MOUTNP MVCMNP MVBNPP MVBNNP}}
        {n TAIL {MINP}}
        {n SHIFTP {MLSP}}
        {n SHIFTN {MLSN}}
    }
    row {
        {p VSS {MCNP MCNN MFP0 MFN0 MAP MAN MPFASTN MPCFASTN MNFAST MNFASTOFF
                MOUTPN MCTLP MVCMPN MVBNP MOUTNN MCTLN MVCMNN MVBNN}}
    }
    row {
        {p VSS {MFP1 MFN1}}
    }
    row {
        {- - {CSP CCP CCN CSN}}
    }

    # Both control capacitors share their top plate
    lassign [centre CCP] xp yp
    lassign [centre CCN] xn yn
    rect metal6 $xp [expr {$yp - 2.0}] $xn [expr {$yp + 2.0}]

    spines $ports
    write_cell ota1
}

# ==============================================================================
# Cells
# ==============================================================================

set cells {ota1 int1_sc}
foreach cell $cells {
    set file [file join $root layout $cell.tcl]
    if {[file exists $file]} {source $file}
    $cell
}
quit -noprompt
