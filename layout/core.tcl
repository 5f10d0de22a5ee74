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

# Drain and source straps of a multi-finger device, a quarter width off centre
proc straps {name} {
    global dev
    set nf [dict get $dev($name) nf]
    set w  [dict get $dev($name) w]
    lassign [centre $name] cx cy
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} {lappend sources $k} else {lappend drains $k}
    }
    strap $name [expr {$cy + $w / 4.0}] $drains
    strap $name [expr {$cy - $w / 4.0}] $sources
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

    straps $name
    riser $drain  [expr {$cx - 0.6}] [expr {$cy + $w / 4.0}] 3
    riser $source [expr {$cx + 0.6}] [expr {$cy - $w / 4.0}] 3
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

# Tap diffusion under Metal1 with a contact inset by 0.15
proc band {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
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
        band $diff $contact {*}$band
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

# The signal core is placed, not routed. Its devices stand in columns, and
# every net of a column is one Metal4 line straight over the devices, with a
# via wherever it crosses a strap or gate row of its own. The N half stands
# left of the input pair and the P half mirrors it on the right.

# Spots where a line of net lands on the device, as {kind y low high}, with
# low and high counted from axis
proc landings {name net axis} {
    global dev
    lassign [dict get $dev($name) nets] drain gate source
    set nf [dict get $dev($name) nf]
    set w  [dict get $dev($name) w]
    lassign [centre $name] cx cy
    set spots {}
    if {$drain eq $net} {
        lappend spots [list strap [expr {$cy + $w / 4.0}] [expr {[strip $name 0] - 0.05 - $axis}] \
            [expr {[strip $name [expr {$nf - $nf % 2}]] + 0.05 - $axis}]]
    }
    if {$source eq $net} {
        lappend spots [list strap [expr {$cy - $w / 4.0}] [expr {[strip $name 1] - 0.05 - $axis}] \
            [expr {[strip $name [expr {$nf - 1 + $nf % 2}]] + 0.05 - $axis}]]
    }
    if {$gate eq $net} {
        lappend spots [list gate [gate_row $name -1] [expr {[finger $name 0] - $axis}] \
            [expr {[finger $name [expr {$nf - 1}]] - $axis}]]
    }
    return $spots
}

# Each side is {axis sign names partners}: the right side runs mirrored
# (sign -1) and takes the partner of each net. Each net is {net leaves
# offset}; a net that leaves becomes a riser of the channel below, and one
# without an offset takes the free place nearest the middle of its spots.
proc lines {sides nets {taken {}}} {
    global line riser_pitch
    set ranked {}
    foreach entry $nets {
        lassign $entry net leaves offset
        set low -1e9
        set high 1e9
        foreach side $sides {
            lassign $side axis sign names partners
            set own [expr {[dict exists $partners $net] ? [dict get $partners $net] : $net}]
            foreach name $names {
                foreach spot [landings $name $own $axis] {
                    lassign $spot kind y lo hi
                    if {$sign < 0} {lassign [list [expr {-$hi}] [expr {-$lo}]] lo hi}
                    set low  [expr {max($low, $lo)}]
                    set high [expr {min($high, $hi)}]
                }
            }
        }
        if {$low > $high} {error "$net has no place common to its devices"}
        if {$offset ne ""} {lappend taken $offset}
        lappend ranked [list $net $leaves $offset $low $high [expr {$high - $low}]]
    }

    foreach entry [lsort -real -index 5 $ranked] {
        lassign $entry net leaves offset low high
        if {$offset eq ""} {
            set middle [grid [expr {($low + $high) / 2.0}]]
            for {set step 0} {$step < 2000} {incr step} {
                set d [grid [expr {$middle + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.05}]]
                if {$d < $low || $d > $high} continue
                set free 1
                foreach used $taken {
                    if {abs($d - $used) < $riser_pitch - 0.001} {set free 0; break}
                }
                if {$free} {set offset $d; break}
            }
            if {$offset eq ""} {error "no place for the line of $net"}
            lappend taken $offset
        }

        foreach side $sides {
            lassign $side axis sign names partners
            set own [expr {[dict exists $partners $net] ? [dict get $partners $net] : $net}]
            set x [expr {$axis + $sign * $offset}]
            set ys {}
            foreach name $names {
                foreach spot [landings $name $own $axis] {
                    lassign $spot kind y
                    if {$kind eq "gate"} {stack $x $y 2 1 h} else {via 3 $x $y}
                    lappend ys $y
                }
            }
            set bottom [tcl::mathfunc::min {*}$ys]
            rect metal4 [expr {$x - 0.1}] [expr {$bottom - 0.15}] [expr {$x + 0.1}] \
                [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
            lappend line($own) $x
            if {$leaves} {lappend ::risers [list $own $x $bottom]}
        }
    }
}

# Via4 with a Metal4 pad of the minimum area
proc pad {x y} {
    via 4 $x $y
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.375}] [expr {$x + 0.1}] [expr {$y + 0.375}]
}

# Metal5 across from one Metal4 line to another
proc span {x1 y x2} {
    pad $x1 $y
    pad $x2 $y
    rect metal5 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

# Devices one below the other, centred on axis, from top down
proc column {names axis top} {
    global device_gap
    set y $top
    foreach name $names {
        lassign [footprint $name] x1 y1 x2 y2
        place $name [expr {$axis - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1)}]
        set y [expr {$y - ($y2 - $y1) - $device_gap}]
    }
    return [expr {$y + $device_gap}]
}

# Tap ring around the footprints; returns the ring's riser, taken out of the
# channel's list
proc enclose {tap net names} {
    global ring_gap ring_width
    set boxes [lmap name $names {footprint $name}]
    set x1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
    ring $tap $net [expr {$x1 - $ring_gap}] [expr {$y1 - $ring_gap}] \
        [expr {$x2 + $ring_gap}] [expr {$y2 + $ring_gap}]
    set riser [lindex $::risers end]
    set ::risers [lrange $::risers 0 end-1]
    return [lrange $riser 1 2]
}

proc ota1 {} {
    global netorder line ring_gap ring_width group_gap
    new_cell ota1
    array unset line
    set ::risers {}

    set ports {INP INN OUTP OUTN VCM VBP VBPC VBNC VBN MODE MODEB P1 P1B P2 P2B VDDA VSS}
    # Track order, inputs farthest from outputs
    set netorder {INP INN VDDA VBP VBPC VBNC VBN VCM MODE MODEB P1 P1B P2 P2B TAIL
        SRCP SRCN SHIFTP SHIFTN BOOSTP BOOSTN PFAST PCFAST NFAST CMCTLP CMCTLN
        CMOUTP CMOUTN CTRL FOLDP FOLDN OUTP OUTN VSS}

    # Sizes as in the schematic; nets as drain, gate, source
    pair MINP MINN        80u 0.35u 8 {FOLDN INP TAIL} {FOLDP INN}
    mos  MTAIL0     pmos  54u 1.5u  6 {TAIL VBP VDDA}
    foreach part {A B C} {
        mos MTAIL1$part pmos 54u 1.5u 6 {TAIL PFAST VDDA}
    }
    foreach side {N P} {
        mos  MS${side}1     pmos  81u 1.5u  9 [list SRC$side PFAST VDDA]
        mos  MS${side}0     pmos  27u 1.5u  3 [list SRC$side VBP VDDA]
        mos  MCP${side}1    pmos  90u 0.5u  9 [list OUT$side PCFAST SRC$side]
        mos  MCP${side}0    pmos  30u 0.5u  3 [list OUT$side VBPC SRC$side]
        mos  MCN$side       nmos  80u 0.5u  8 [list OUT$side BOOST$side FOLD$side]
        mos  MF${side}0     nmos  18u 3u    6 [list FOLD$side CTRL VSS]
        foreach part {A B C} {
            mos MF${side}1$part nmos 18u 3u 6 [list FOLD$side NFAST VSS]
        }

        mos  MLS$side       pmos   4u 2u    1 [list VSS FOLD$side SHIFT$side]
        mos  MLSI$side      pmos   3u 5u    1 [list SHIFT$side VBP VDDA]
        mos  MA$side        nmos 0.5u 6u    1 [list BOOST$side SHIFT$side VSS]
        mos  MAI$side       pmos  12u 5u    1 [list BOOST$side VBP VDDA]

        mos  MOUT${side}N   nmos 0.5u 0.13u 1 [list OUT$side P1 CMOUT$side]
        mos  MOUT${side}P   pmos   1u 0.13u 1 [list OUT$side P1B CMOUT$side]
        mos  MCTL$side      nmos 0.5u 0.13u 1 [list CTRL P1 CMCTL$side]
        mos  MVCM${side}N   nmos 0.5u 0.13u 1 [list VCM P2 CMOUT$side]
        mos  MVCM${side}P   pmos   1u 0.13u 1 [list VCM P2B CMOUT$side]
        mos  MVBN$side      nmos 0.5u 0.13u 1 [list VBN P2 CMCTL$side]
        mos  MVBN${side}P   pmos   1u 0.13u 1 [list VBN P2B CMCTL$side]

        # Top plate first
        cap  CC$side 8.165u 8.165u [list CTRL OUT$side]
        cap  CS$side 8.165u 8.165u [list CMCTL$side CMOUT$side]
    }

    mos  MPFASTN    nmos 0.5u 0.13u 1 {PFAST MODE VBP}
    mos  MPFASTP    pmos   1u 0.13u 1 {PFAST MODEB VBP}
    mos  MPFASTOFF  pmos 0.5u 0.13u 1 {PFAST MODE VDDA}
    mos  MPCFASTN   nmos 0.5u 0.13u 1 {PCFAST MODE VBPC}
    mos  MPCFASTP   pmos   1u 0.13u 1 {PCFAST MODEB VBPC}
    mos  MPCFASTOFF pmos 0.5u 0.13u 1 {PCFAST MODE VDDA}
    mos  MNFAST     nmos 0.5u 0.13u 1 {NFAST MODE VBN}
    mos  MNFASTOFF  nmos 0.5u 0.13u 1 {NFAST MODEB VSS}

    # Core placement
    set margin [expr {$ring_gap + $ring_width}]
    lassign [footprint MINP] x1 y1 x2 y2
    set pair_half [expr {($x2 - $x1) / 2.0 + $margin}]
    lassign [footprint MFN0] x1 y1 x2 y2
    set fold_half [expr {($x2 - $x1) / 2.0 + $margin}]
    set axis [expr {$pair_half + $group_gap + $fold_half}]

    set tails {MTAIL0 MTAIL1A MTAIL1B MTAIL1C}
    foreach side {N P} sign {-1 1} {
        set upper($side) [list MS${side}1 MS${side}0 MCP${side}1 MCP${side}0]
        set lower($side) [list MCN$side MF${side}0 MF${side}1A MF${side}1B MF${side}1C]
        set bottom($side) [column $upper($side) [expr {$sign * $axis}] [expr {-$margin}]]
    }
    # The tail column is split by a tap bar, which keeps every tail finger
    # within the 20 um of a well tie that latch-up asks (LU.a)
    set split [column [lrange $tails 0 1] 0 [expr {-$margin}]]
    set tap_y [expr {$split - $ring_gap - $ring_width / 2.0}]
    set bottom(T) [column [lrange $tails 2 3] 0 [expr {$split - 2 * $ring_gap - $ring_width}]]
    set top [expr {min($bottom(N), $bottom(T)) - 2 * $margin - $group_gap}]
    foreach side {N P} sign {-1 1} {
        set floor [column $lower($side) [expr {$sign * $axis}] $top]
    }

    # Pair with its FOLDN drain strap level with the source strap of MCNN
    lassign [footprint MINP] x1 y1 x2 y2
    lassign [centre MCNN] cx cy
    set fold [expr {$cy - [dict get $::dev(MCNN) w] / 4.0}]
    set w [dict get $::dev(MINP) w]
    lassign [dict get $::dev(MINP) bbox] bx1 by1 bx2 by2
    place MINP [expr {-($x2 - $x1) / 2.0}] [expr {$fold - $w / 3.0 - ($by2 - $by1) / 2.0 - ($by1 - $y1)}]
    wire MINP
    set ::risers {}

    # Wells
    set supply [enclose n VDDA [concat $upper(N) $tails $upper(P)]]
    set ground(N) [enclose p VSS $lower(N)]
    set ground(P) [enclose p VSS $lower(P)]
    set well [enclose n TAIL MINP]

    foreach name [concat $upper(N) $upper(P) $lower(N) $lower(P) $tails] {straps $name}

    # Lines of both halves
    set sides [list \
        [list [expr {-$axis}] 1 [concat $upper(N) $lower(N)] {} ] \
        [list $axis -1 [concat $upper(P) $lower(P)] {SRCN SRCP OUTN OUTP FOLDN FOLDP BOOSTN BOOSTP}]]
    lines $sides {{SRCN 0 -0.25} {OUTN 1 0.25} {FOLDN 1} {VDDA 1} {VSS 1} {PFAST 1} {VBP 1} {PCFAST 1}
        {VBPC 1} {BOOSTN 1} {CTRL 1} {NFAST 1}}

    # Tail lines clear of the pair's risers
    lassign [centre MINP] px py
    set gate_low [gate_row MINP -1]
    set taken [list -1.2 -0.6 0.6 1.2 [finger MINP 0] [finger MINP 17] [lindex $well 0]]
    lines [list [list 0 1 $tails {}]] {{TAIL 0 0} {VDDA 1} {VBP 1} {PFAST 1}} $taken
    lassign [footprint MTAIL1A] x1 y1 x2 y2
    set half [expr {$ring_width / 2.0}]
    band nsd nsc $x1 [expr {$tap_y - $half}] $x2 [expr {$tap_y + $half}]
    stack [lindex $line(VDDA) end] $tap_y 1

    # Pair: tail, dummies and well on one Metal5 bar under the gate row
    set bar [expr {$gate_low - 0.7}]
    lassign [centre MTAIL1C] tx ty
    rect metal4 -0.1 [expr {$bar - 0.15}] 0.1 [expr {$ty + [dict get $::dev(MTAIL1C) w] / 4.0}]
    foreach x [list [finger MINP 0] [finger MINP 17]] {
        rect metal4 [expr {$x - 0.1}] [expr {$bar - 0.15}] [expr {$x + 0.1}] $gate_low
    }
    lassign $well xw yw
    rect metal4 [expr {$xw - 0.1}] [expr {$yw - 0.15}] [expr {$xw + 0.1}] [expr {$bar + 0.15}]
    span $xw $bar [finger MINP 17]
    foreach x [list 0 [finger MINP 0]] {via 4 $x $bar}

    # Fold nodes straight across to the fold lines
    span -0.6 [expr {$py + $w / 3.0}] [lindex $line(FOLDN) 0]
    span 0.6 [expr {$py - $w / 3.0}] [lindex $line(FOLDP) 0]

    # Inputs end on the pair's gate risers
    pad -1.2 [gate_row MINP 1]
    pad 1.2 $gate_low
    set ::tracks(INP) [list [list [gate_row MINP 1] -1.2 -1.2]]
    set ::tracks(INN) [list [list $gate_low 1.2 1.2]]

    # Well ties
    span {*}$supply [lindex $line(VDDA) 0]
    span {*}$ground(N) [lindex $line(VSS) 0]
    span {*}$ground(P) [lindex $line(VSS) 1]

    lassign [footprint MINP] x1 y1
    set ::cursor [channel [expr {min($floor, $y1) - $margin - $::channel_gap}]]

    # Boosters, CMFB switches and mode switches, N half on the left
    row {
        {n VDDA {MAIN MLSIN}}
        {n SHIFTN {MLSN}}
        {n VDDA {MOUTNP MVCMNP MVBNNP MPFASTP MPFASTOFF MPCFASTP MPCFASTOFF
                 MVBNPP MVCMPP MOUTPP}}
        {n SHIFTP {MLSP}}
        {n VDDA {MLSIP MAIP}}
    } "" 0
    row {
        {p VSS {MAN MOUTNN MCTLN MVCMNN MVBNN MPFASTN MPCFASTN MNFAST MNFASTOFF
                MVBNP MVCMPN MCTLP MOUTPN MAP}}
    } "" 0
    row {
        {- - {CSN CCN CCP CSP}}
    } "" 0

    # Both control capacitors share their top plate
    lassign [centre CCN] xn yn
    lassign [centre CCP] xp yp
    rect metal6 $xn [expr {$yn - 2.0}] $xp [expr {$yn + 2.0}]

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
