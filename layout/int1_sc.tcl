# ------------------------------------------------------------------------------
# int1_sc.tcl   Magic layout of the first integrator's capacitors and switches
# ------------------------------------------------------------------------------

# ==============================================================================
# Geometry
# ==============================================================================

set unit_gap_x   7.8
set unit_gap_y   2.0
set dummy_size   4.0
set frame_width  2.5
set tab_height   4.0
set bus_width    1.64
set plate_bus    1.0
set plate_offset 6.0
set switch_gap   2.4
set slice_width  11.6
set slice_plate  4.495

# ==============================================================================
# Schematic devices
# ==============================================================================

# Sizes and nets are read from the schematic netlist, so a resized switch
# only moves its neighbours.
proc read_schematic {file} {
    global schematic
    array unset schematic
    set handle [open $file]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {![string match X* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set first [lsearch -regexp $words {=}]
        set params [dict create]
        foreach word [lrange $words $first end] {
            lassign [split $word =] key value
            dict set params [string tolower $key] $value
        }
        set schematic([string range [lindex $words 0] 1 end]) [dict create \
            model [lindex $words [expr {$first - 1}]] \
            nets [lrange $words 1 [expr {$first - 2}]] params $params]
    }
}

proc switch_device {name} {
    global schematic
    set entry $schematic($name)
    lassign [dict get $entry nets] drain gate source body
    set type [string map {sg13_lv_ ""} [dict get $entry model]]
    set well [dict get {nmos VSS pmos VDDD} $type]
    if {$body ne $well} {error "$name: body on $body, but its row ties the well to $well"}
    set params [dict get $entry params]
    mos $name $type [dict get $params w] [dict get $params l] [dict get $params ng] \
        [list $drain $gate $source]
}

proc unit {name} {
    global schematic
    set params [dict get $schematic($name) params]
    cap $name [dict get $params w] [dict get $params l] [dict get $schematic($name) nets]
}

proc dummy {name w l} {
    cap $name [format %.2fu $w] [format %.2fu $l] {VSS VSS}
}

# Moves an instance so that its plate's lower left corner lands on x, y.
proc put {name x y} {
    select cell $name
    move to [grid $x] [grid $y]
    measure $name
}

# A two-finger switch has a single source strip, whose Metal3 strap stops
# short of the riser beside it, so a bridge joins the two.
proc bridge {name} {
    global dev
    if {[dict get $dev($name) nf] != 2} return
    lassign [centre $name] cx cy
    set y [expr {$cy - [dict get $dev($name) w] / 4.0}]
    rect metal3 [expr {[strip $name 1] - 0.15}] [expr {$y - 0.15}] [expr {$cx + 0.75}] [expr {$y + 0.15}]
}

# ==============================================================================
# Capacitor array
# ==============================================================================

# Units stand in a grid, ringed by narrow dummies on a Metal5 frame at VSS.
# Top plates leave sideways on TopMetal1 tabs to buses in the column gaps,
# bottom plates through Via4 to Metal4 buses under their column, and every
# bus ends below the frame as a riser into the channel.
proc cap_array {pattern sides} {
    global dev unit_gap_x unit_gap_y dummy_size frame_width tab_height
    global bus_width plate_bus plate_offset cursor
    set ::risers {}

    set size [value [dict get $::schematic([lindex $pattern 0 0]) params w]]
    set rows [llength $pattern]
    set columns [llength [lindex $pattern 0]]
    set pitch_x [expr {$size + $unit_gap_x}]
    set pitch_y [expr {$size + $unit_gap_y}]

    # MIM edges of the columns and rows, dummies included
    set left [expr {$frame_width + 0.3}]
    set column_x [list $left]
    for {set c 0} {$c <= $columns} {incr c} {
        lappend column_x [expr {$left + $dummy_size + $unit_gap_x + $c * $pitch_x}]
    }
    set right [expr {[lindex $column_x end] + $dummy_size}]
    set top [expr {$cursor - $frame_width - 0.3}]
    set row_y [list [expr {$top - $dummy_size}]]
    for {set r 0} {$r < $rows} {incr r} {
        lappend row_y [expr {$top - $dummy_size - $unit_gap_y - $size - $r * $pitch_y}]
    }
    set bottom [expr {[lindex $row_y end] - $unit_gap_y - $dummy_size}]
    lappend row_y $bottom

    # Units
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set name [lindex $pattern $r $c]
            put $name [expr {[lindex $column_x [expr {$c + 1}]] - 0.6}] \
                      [expr {[lindex $row_y [expr {$r + 1}]] - 0.6}]
        }
    }

    # Dummies, each touching the frame with its outer edge
    set index 0
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            if {$r >= 0 && $r < $rows && $c >= 0 && $c < $columns} continue
            set w [expr {$c < 0 || $c == $columns ? $dummy_size : $size}]
            set l [expr {$r < 0 || $r == $rows ? $dummy_size : $size}]
            set name DUMMY$index
            incr index
            dummy $name $w $l
            put $name [expr {[lindex $column_x [expr {$c + 1}]] - 0.6}] \
                      [expr {[lindex $row_y [expr {$r + 1}]] - 0.6}]
            dummy_tie $name [expr {$c < 0 ? -1 : ($c == $columns ? 1 : 0)}] \
                            [expr {$r < 0 ? 1 : ($r == $rows ? -1 : 0)}]
        }
    }

    # Frame
    set fx1 [expr {$left - $frame_width - 0.3}]
    set fx2 [expr {$right + $frame_width + 0.3}]
    set fy1 [expr {$bottom - $frame_width - 0.3}]
    set fy2 [expr {$top + $frame_width + 0.3}]
    rect metal5 $fx1 $fy1 $fx2 [expr {$fy1 + $frame_width}]
    rect metal5 $fx1 [expr {$fy2 - $frame_width}] $fx2 $fy2
    rect metal5 $fx1 $fy1 [expr {$fx1 + $frame_width}] $fy2
    rect metal5 [expr {$fx2 - $frame_width}] $fy1 $fx2 $fy2
    set land [expr {$fy1 - 1.4}]
    set tie_x [expr {$fx1 + 0.6}]
    set tie_y [expr {$fy1 + $frame_width / 2.0}]
    via 4 $tie_x $tie_y
    lappend ::risers [list VSS $tie_x $tie_y]

    # Top plate tabs and the buses they reach
    array set buses {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set name [lindex $pattern $r $c]
            set net [lindex [dict get $dev($name) nets] 0]
            set side [lindex $sides $r $c]
            set gap [expr {$side eq "left" ? $c : $c + 1}]
            set from [expr {$side eq "left" ? "right" : "left"}]
            if {![info exists buses($gap)]} {set buses($gap) {}}
            set known [lsearch -index 0 $buses($gap) $net]
            if {$known < 0} {
                lappend buses($gap) [list $net $from {}]
                set known end
            }
            set entry [lindex $buses($gap) $known]
            lset buses($gap) $known 2 [concat [lindex $entry 2] [list $name]]
        }
    }
    foreach gap [lsort -integer [array names buses]] {
        set gx1 [expr {[lindex $column_x $gap] + ($gap == 0 ? $dummy_size : $size)}]
        set gx2 [lindex $column_x [expr {$gap + 1}]]
        if {[llength $buses($gap)] > 2} {error "gap $gap holds more than two buses"}
        foreach entry $buses($gap) {
            lassign $entry net from names
            if {[llength $buses($gap)] == 1} {
                set bx [expr {($gx1 + $gx2) / 2.0}]
            } elseif {$from eq "left"} {
                set bx [expr {$gx1 + 1.44 + $bus_width / 2.0}]
            } else {
                set bx [expr {$gx2 - 1.44 - $bus_width / 2.0}]
            }
            set high $land
            foreach name $names {
                lassign [centre $name] cx cy
                set high [expr {max($high, $cy + $tab_height / 2.0)}]
                if {$cx < $bx} {
                    rect metal6 [expr {$cx + $size / 2.0 - 1.0}] [expr {$cy - $tab_height / 2.0}] \
                        [expr {$bx + $bus_width / 2.0}] [expr {$cy + $tab_height / 2.0}]
                } else {
                    rect metal6 [expr {$bx - $bus_width / 2.0}] [expr {$cy - $tab_height / 2.0}] \
                        [expr {$cx - $size / 2.0 + 1.0}] [expr {$cy + $tab_height / 2.0}]
                }
            }
            rect metal6 [expr {$bx - $bus_width / 2.0}] [expr {$land - 0.5}] \
                [expr {$bx + $bus_width / 2.0}] $high
            landing $net $bx $land
        }
    }

    # Bottom plate buses, the outer rows' net on the outer side
    for {set c 0} {$c < $columns} {incr c} {
        lassign [centre [lindex $pattern 0 $c]] cx
        set outward [expr {$c < $columns / 2 ? -1 : 1}]
        set nets {}
        for {set r 0} {$r < $rows} {incr r} {
            set net [lindex [dict get $dev([lindex $pattern $r $c]) nets] 1]
            if {$net ni $nets} {lappend nets $net}
        }
        if {[llength $nets] > 2} {error "column $c holds more than two bottom plate nets"}
        foreach net $nets sign [list $outward [expr {-$outward}]] {
            set bx [expr {$cx + $sign * $plate_offset}]
            set high $land
            for {set r 0} {$r < $rows} {incr r} {
                set name [lindex $pattern $r $c]
                if {[lindex [dict get $dev($name) nets] 1] ne $net} continue
                set mim_low [expr {[lindex $row_y [expr {$r + 1}]] + 1.0}]
                set mim_high [expr {$mim_low + $size - 2.0}]
                set high [expr {max($high, $mim_high)}]
                for {set y $mim_low} {$y <= $mim_high} {set y [expr {$y + 3.0}]} {
                    via 4 $bx $y
                }
            }
            rect metal4 [expr {$bx - $plate_bus / 2.0}] [expr {$land - 0.6}] \
                [expr {$bx + $plate_bus / 2.0}] [expr {$high + 0.15}]
            lappend ::risers [list $net $bx [expr {$land - 0.45}]]
        }
    }

    set cursor [channel [expr {$land - 1.0}]]
    return [expr {($fx1 + $fx2) / 2.0}]
}

# Dummy top plate to the frame through a TopMetal1 tab and a TopVia1
proc dummy_tie {name dx dy} {
    global frame_width
    lassign [dict get $::dev($name) bbox] x1 y1 x2 y2
    lassign [centre $name] cx cy
    if {$dx} {
        set edge [expr {$dx < 0 ? $x1 : $x2}]
        set vx [expr {$edge + $dx * ($frame_width / 2.0 - 0.3)}]
        set vy $cy
        rect metal6 [expr {min($vx, $edge - $dx * 1.6) - 0.82}] [expr {$cy - 0.82}] \
                    [expr {max($vx, $edge - $dx * 1.6) + 0.82}] [expr {$cy + 0.82}]
    } else {
        set edge [expr {$dy < 0 ? $y1 : $y2}]
        set vx $cx
        set vy [expr {$edge + $dy * ($frame_width / 2.0 - 0.3)}]
        rect metal6 [expr {$cx - 0.82}] [expr {min($vy, $edge - $dy * 1.6) - 0.82}] \
                    [expr {$cx + 0.82}] [expr {max($vy, $edge - $dy * 1.6) + 0.82}]
    }
    rect via5 [expr {$vx - 0.31}] [expr {$vy - 0.31}] [expr {$vx + 0.31}] [expr {$vy + 0.31}]
}

# TopMetal1 bus down to a Metal5 pad, and a Via4 for the riser below it
proc landing {net x y} {
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.8}] [expr {$x + 0.5}] [expr {$y + 0.8}]
    rect via5   [expr {$x - 0.31}] [expr {$y - 0.01}] [expr {$x + 0.31}] [expr {$y + 0.61}]
    via 4 $x [expr {$y - 0.45}]
    lappend ::risers [list $net $x [expr {$y - 0.45}]]
}

# ==============================================================================
# Resonator units
# ==============================================================================

# Each unit stands in a slice of its own over its four switches, NMOS below
# and PMOS above, with the plate between the rows. RT and RB stay inside the
# slice on Metal2 and Metal3; sources and gates run out to Metal3 tracks
# above and below the rows. Every other slice is mirrored, so that a bottom
# plate never faces a summing node across a slice edge.

set gap_risers   {SUMN VCM P1MB P2MB P1B P2B P1EB P2EB P1M P2M P1 P2 P1E P2E VCMI SUMP}
set top_tracks   {{X2P X2N} VCM P1MB P2MB P1B P2B P1EB P2EB}
set low_tracks   {P1M P2M P1 P2 P1E P2E {SUMN SUMP} VCMI}

proc resonators {centre ports} {
    global cursor slice_width gap_risers top_tracks low_tracks track reach
    set ::risers {}
    array unset track
    array unset reach
    set gap [expr {0.5 * [llength $gap_risers] + 13.0}]

    # Track heights and rows
    set y [expr {$cursor - 0.5}]
    foreach nets $top_tracks {
        foreach net $nets {set track($net) $y}
        set y [expr {$y - 0.6}]
    }
    set yp [expr {$y - 1.5}]
    set yc [expr {$yp - 3.245}]
    set yn [expr {$yc - 3.245}]
    set y [expr {$yn - 2.1}]
    foreach nets $low_tracks {
        foreach net $nets {set track($net) $y}
        set y [expr {$y - 0.6}]
    }
    set low [expr {$y + 0.1}]

    # Slices outwards from the centre, P at the left
    set left [expr {$centre - $gap / 2.0 - 4 * $slice_width}]
    set right [expr {$centre + $gap / 2.0 + 4 * $slice_width}]
    foreach k {0 1 2 3} {
        set sign [expr {$k % 2 ? 1 : -1}]
        slice P $k [expr {$centre - $gap / 2.0 - ($k + 1) * $slice_width}] $sign $yn $yc $yp
        slice N $k [expr {$centre + $gap / 2.0 + $k * $slice_width}] [expr {-$sign}] $yn $yc $yp
    }

    # Risers into the channel from the middle of the gap between P and N
    set x [expr {$centre - 0.25 * ([llength $gap_risers] - 1)}]
    foreach net $gap_risers {
        riser $net $x $track($net) 3
        lappend reach($net) $x
        set x [expr {$x + 0.5}]
    }

    foreach net [array names track] {
        set xs $reach($net)
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$track($net) - 0.15}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$track($net) + 0.15}]
    }
    foreach net {X2P X2N} {
        set x [lindex $reach($net) 0]
        box values [grid [expr {$x - 0.1}]] [grid [expr {$track($net) - 0.1}]] \
                   [grid [expr {$x + 0.1}]] [grid [expr {$track($net) + 0.1}]]
        label $net c metal3
        port make [expr {[lsearch $ports $net] + 1}]
    }

    # Spines of the array's nets pass in the gap or outside the slices, so
    # that none runs over a bottom plate.
    for {set x $left} {$x <= $right} {set x [expr {$x + 1.0}]} {
        if {abs($x - $centre) < $gap / 2.0 - 0.5} continue
        lappend ::columns [list $x $low $cursor]
    }

    ring n VDDD [expr {$left - 1.4}] [expr {$yp - 1.2}] [expr {$right + 0.4}] [expr {$yp + 1.2}]
    ring p VSS  [expr {$left - 0.4}] [expr {$yn - 1.2}] [expr {$right + 0.4}] [expr {$yn + 1.2}]
    set cursor [channel [expr {$low - 1.0}]]
}

# One unit from x on, X C T S from the left, or from the right when sign is -1
proc slice {side k x sign yn yc yp} {
    global slice_width slice_plate
    set columns {X 1.3 C 3.9 T 7.7 S 10.3}
    foreach {switch offset} $columns {
        set cx [expr {$sign > 0 ? $x + $offset : $x + $slice_width - $offset}]
        set drain  [expr {$cx - $sign * 0.95}]
        set source [expr {$cx + $sign * 0.95}]
        foreach type {N P} y [list $yn $yp] direction {-1 1} {
            set name MR$switch$side$k$type
            switch_device $name
            lassign [lrange [dict get $::dev($name) nets] 1 2] gate source_net
            lassign [dict get $::dev($name) bbox] x1 y1 x2 y2
            put $name [expr {$cx - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
            set half [expr {[dict get $::dev($name) l] / 2.0 + $::gate_to_contact}]
            rect metal1 [expr {min($cx - $sign * $half, $drain)}] [expr {$y - 0.1}] \
                        [expr {max($cx - $sign * $half, $drain)}] [expr {$y + 0.1}]
            rect metal1 [expr {min($cx + $sign * $half, $source)}] [expr {$y - 0.1}] \
                        [expr {max($cx + $sign * $half, $source)}] [expr {$y + 0.1}]
            via 1 $drain $y
            via 1 $source $y
            # Both gate contacts padded to the minimum Metal1 area
            set gate_offset [expr {[dict get $::dev($name) w] / 2.0 + $::gate_to_poly}]
            foreach gy [list [expr {$y - $gate_offset}] [expr {$y + $gate_offset}]] {
                rect metal1 [expr {$cx - 0.25}] [expr {$gy - 0.105}] [expr {$cx + 0.25}] [expr {$gy + 0.105}]
            }
            set gy [expr {$y + $direction * $gate_offset}]
            via 1 $cx $gy h
            tap $gate $cx $gy
        }
        rect metal2 [expr {$drain - 0.1}] $yn [expr {$drain + 0.1}] $yp
        set plates($switch) $drain
        tap $source_net $source $yn $yp
    }

    # Bottom plate over X and C, top plate out over T and S. The unit is
    # painted, not generated: the generator refuses plates under 2 um and
    # leaves a 1.29 um plate without a Vmim cut.
    lassign [dict get $::schematic(CR$side$k) nets] top bottom
    set cx [expr {$sign > 0 ? $x + $slice_plate : $x + $slice_width - $slice_plate}]
    rect metal5 [expr {$cx - 1.245}] [expr {$yc - 1.245}] [expr {$cx + 1.245}] [expr {$yc + 1.245}]
    rect mimcap [expr {$cx - 0.645}] [expr {$yc - 0.645}] [expr {$cx + 0.645}] [expr {$yc + 0.645}]
    # Vmim cuts keep 0.36 um inside the contact area (MIM.d)
    rect mimcc [expr {$cx - 0.57}] [expr {$yc - 0.57}] [expr {$cx + 0.57}] [expr {$yc + 0.57}]
    set ::dev(CR$side$k) [dict create kind cap nets [list $top $bottom]]

    set xb $plates(C)
    rect metal5 [expr {min($xb, $cx) - 0.3}] [expr {$yc - 0.3}] [expr {max($xb, $cx) + 0.3}] [expr {$yc + 0.3}]
    # The top plate lands 2.8 um from the bottom plate, because Metal5
    # sidewall coupling between the two adds straight to the unit.
    set xt [expr {$cx + $sign * 4.5}]
    rect metal5 [expr {$xt - 0.41}] [expr {$yc - 0.41}] [expr {$xt + 0.41}] [expr {$yc + 0.41}]
    rect via5 [expr {$xt - 0.31}] [expr {$yc - 0.31}] [expr {$xt + 0.31}] [expr {$yc + 0.31}]
    set xp [expr {$cx - $sign * 0.57}]
    set xe [expr {$xt + $sign * 0.75}]
    rect metal6 [expr {min($xp, $xe)}] [expr {$yc - 0.82}] [expr {max($xp, $xe)}] [expr {$yc + 0.82}]
    foreach xv [list $xb $xt] {
        via 3 $xv $yc
        rect metal4 [expr {$xv - 0.15}] [expr {$yc - 0.25}] [expr {$xv + 0.15}] [expr {$yc + 0.25}]
        via 4 $xv $yc
    }
    foreach {first second} [list $plates(X) $plates(C) $plates(T) $plates(S)] {
        via 2 $first $yc
        via 2 $second $yc
        rect metal3 [expr {min($first, $second) - 0.15}] [expr {$yc - 0.15}] \
                    [expr {max($first, $second) + 0.15}] [expr {$yc + 0.15}]
    }
}

# Metal2 from the device rows (ylow to yhigh) to the net's track, with a Via2
proc tap {net x ylow {yhigh ""}} {
    global track reach
    if {$yhigh eq ""} {set yhigh $ylow}
    set y $track($net)
    rect metal2 [expr {$x - 0.1}] [expr {min($ylow, $y)}] [expr {$x + 0.1}] [expr {max($yhigh, $y)}]
    via 2 $x $y
    lappend reach($net) $x
}

# ==============================================================================
# int1_sc
# ==============================================================================

proc int1_sc {} {
    global netorder root schematic
    new_cell int1_sc
    read_schematic [file join $root build netlist int1_sc.spice]

    set ports {VINP VINN VREFP VREFN VCM VCMI X2P X2N SUMP SUMN OUTP OUTN
        AMPINP AMPINN AMPOUTP AMPOUTN P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB
        P2N P2NB P1M P1MB P2M P2MB CH CHB CIX CIS RST RSTB VDDD VSS}
    # Track order; summing nodes and top plates kept apart from the driven
    # bottom plates, because a coupling between them adds to Cs or Ci.
    set netorder {SUMP SUMN TOPP TOPN VCMI VSS OUTP OUTN AMPINP AMPINN
        AMPOUTP AMPOUTN BOTP BOTN VINP VINN VREFP VREFN VCM
        P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB
        P1M P1MB P2M P2MB CH CHB CIX CIS RST RSTB VDDD}

    # Common centroid: Cs in the middle, P and N point-symmetric about the
    # centre and mirrored about the vertical centre line.
    set pattern {
        {CIN0 CIP0 CIN1 CIP1}
        {CIP2 CSP  CSN  CIN2}
        {CIN3 CIP3 CIN4 CIP4}
    }
    set sides {
        {left  left  right right}
        {right right left  left}
        {left  left  right right}
    }
    foreach name [concat {*}$pattern] {unit $name}

    set rows {
        {n VDDD {MINPP MRPP MTCPP MTSPP MCOPSP MCOPXP MZSPP MZOP
                 MZSNP MCONXP MCONSP MTSNP MTCNP MRPN MINNP}}
        {p VSS  {MINPN MRNP MTCPN MTSPN MCIPS MCIPX MCOPSN MCOPXN MZSPN MZON
                 MZSNN MCONXN MCONSN MCINX MCINS MTSNN MTCNN MRNN MINNN}}
    }
    foreach group $rows {
        foreach name [lindex $group 2] {
            switch_device $name
            foreach net [lrange [dict get $::dev($name) nets] 0 2] {
                if {$net ni $netorder} {error "$net has no place in the track order"}
            }
        }
    }

    set centre [cap_array $pattern $sides]
    resonators $centre $ports
    foreach group $rows {
        row [list $group] $::switch_gap $centre
        foreach name [lindex $group 2] {bridge $name}
    }

    foreach name [array names schematic] {
        if {[dict get $schematic($name) model] eq "cparasitic"} continue
        if {![info exists ::dev($name)]} {error "$name of the schematic is not drawn"}
    }

    # Spines keep 1.1 um from their neighbours here, not 0.6 um, because two
    # long spines at the riser pitch couple by more than a resonator unit.
    set pitch $::riser_pitch
    set ::riser_pitch 1.0
    spines $ports
    set ::riser_pitch $pitch
    write_cell int1_sc
}
