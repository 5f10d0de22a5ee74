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
set small_pitch  6.0
set switch_gap   2.4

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

# Resonator units are painted here, not generated: the generator refuses
# plates under 2 um and leaves a 1.29 um plate without a Vmim cut.
proc small_unit {name} {
    global schematic dev
    set params [dict get $schematic($name) params]
    set w [value [dict get $params w]]
    set l [value [dict get $params l]]
    set dev($name) [dict create kind cap nets [dict get $schematic($name) nets] \
        bbox [list 0 0 [expr {$w + 1.2}] [expr {$l + 1.2}]] mim [list $w $l]]
}

proc paint_small_unit {name x y} {
    global dev
    lassign [dict get $dev($name) mim] w l
    set cx [expr {$x + $w / 2.0 + 0.6}]
    set cy [expr {$y + $l / 2.0 + 0.6}]
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    rect metal5 [expr {$cx - $hw - 0.6}] [expr {$cy - $hl - 0.6}] [expr {$cx + $hw + 0.6}] [expr {$cy + $hl + 0.6}]
    rect metal6 [expr {$cx - max($hw, 0.82)}] [expr {$cy - max($hl, 0.82)}] \
                [expr {$cx + max($hw, 0.82)}] [expr {$cy + max($hl, 0.82)}]
    rect mimcap [expr {$cx - $hw}] [expr {$cy - $hl}] [expr {$cx + $hw}] [expr {$cy + $hl}]
    # Vmim cuts keep 0.36 um inside the contact area (MIM.d)
    rect mimcc [expr {$cx - 0.57}] [expr {$cy - 0.57}] [expr {$cx + 0.57}] [expr {$cy + 0.57}]
    dict set dev($name) bbox [list [expr {$cx - $hw - 0.6}] [expr {$cy - $hl - 0.6}] \
        [expr {$cx + $hw + 0.6}] [expr {$cy + $hl + 0.6}]]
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

# Units in one row about the centre line, each with its bottom plate on a
# Metal5 tab at the left and its top plate on TopMetal1 down to a pad at the right.
proc small_row {left_names right_names centre} {
    global small_pitch cursor dev
    set ::risers {}
    set places {}
    set k 0
    foreach left [lreverse $left_names] right $right_names {
        set offset [expr {$small_pitch / 2.0 + $k * $small_pitch}]
        lappend places $left [expr {$centre - $offset}] $right [expr {$centre + $offset}]
        incr k
    }
    set low $cursor
    foreach {name x} $places {
        lassign [dict get $dev($name) bbox] x1 y1 x2 y2
        paint_small_unit $name [expr {$x - ($x2 - $x1) / 2.0}] [expr {$cursor - 1.0 - ($y2 - $y1)}]
        lassign [dict get $dev($name) nets] top bottom
        lassign [dict get $dev($name) bbox] x1 y1 x2 y2
        lassign [centre $name] cx cy

        rect metal5 [expr {$cx - 1.2}] [expr {$y1 - 1.2}] [expr {$cx - 0.6}] [expr {$y1 + 0.3}]
        via 4 [expr {$cx - 0.9}] [expr {$y1 - 0.9}]
        lappend ::risers [list $bottom [expr {$cx - 0.9}] [expr {$y1 - 0.9}]]

        set xt [expr {$cx + 0.72}]
        rect metal6 [expr {$cx - 0.82}] [expr {$y1 - 2.9}] [expr {$cx + 1.54}] $cy
        rect metal5 [expr {$xt - 0.5}] [expr {$y1 - 3.2}] [expr {$xt + 0.5}] [expr {$y1 - 1.6}]
        rect via5   [expr {$xt - 0.31}] [expr {$y1 - 2.41}] [expr {$xt + 0.31}] [expr {$y1 - 1.79}]
        via 4 $xt [expr {$y1 - 2.95}]
        lappend ::risers [list $top $xt [expr {$y1 - 2.95}]]
        set low [expr {min($low, $y1 - 3.2)}]
    }
    set cursor [channel [expr {$low - 0.6}]]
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
        AMPOUTP AMPOUTN BOTP BOTN VINP VINN VREFP VREFN VCM X2P X2N
        RTP0 RTP1 RTP2 RTP3 RTN0 RTN1 RTN2 RTN3
        RBP0 RBP1 RBP2 RBP3 RBN0 RBN1 RBN2 RBN3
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

    set resonator_p {CRP0 CRP1 CRP2 CRP3}
    set resonator_n {CRN3 CRN2 CRN1 CRN0}
    foreach name [concat $resonator_p $resonator_n] {small_unit $name}

    # Switch rows, P side at the left and N side mirrored at the right
    set unit_p {}
    set unit_n {}
    foreach k {0 1 2 3} {
        lappend unit_p MRXP$k MRCP$k MRTP$k MRSP$k
        set unit_n [concat [list MRSN$k MRTN$k MRCN$k MRXN$k] $unit_n]
    }
    set rows [list \
        [list n VDDD [concat [lmap name $unit_p {string cat $name P}] \
                             [lmap name $unit_n {string cat $name P}]]] \
        [list p VSS  [concat [lmap name $unit_p {string cat $name N}] \
                             [lmap name $unit_n {string cat $name N}]]] \
        [list n VDDD {MINPP MRPP MTCPP MTSPP MCOPSP MCOPXP MZSPP MZOP
                      MZSNP MCONXP MCONSP MTSNP MTCNP MRPN MINNP}] \
        [list p VSS  {MINPN MRNP MTCPN MTSPN MCIPS MCIPX MCOPSN MCOPXN MZSPN MZON
                      MZSNN MCONXN MCONSN MCINX MCINS MTSNN MTCNN MRNN MINNN}]]
    foreach group $rows {
        foreach name [lindex $group 2] {switch_device $name}
    }

    # Every schematic device drawn, and every net on a track
    foreach name [array names schematic] {
        set model [dict get $schematic($name) model]
        if {$model eq "cparasitic"} continue
        if {![info exists ::dev($name)]} {error "$name of the schematic is not drawn"}
        foreach net [lrange [dict get $schematic($name) nets] 0 2] {
            if {$net ni $netorder} {error "$net has no place in the track order"}
        }
    }

    set centre [cap_array $pattern $sides]
    small_row $resonator_p $resonator_n $centre
    foreach group $rows {
        row [list $group] $::switch_gap $centre
        foreach name [lindex $group 2] {bridge $name}
    }

    # Spines keep 1.1 um from their neighbours here, not 0.6 um, because two
    # long spines at the riser pitch couple by more than a resonator unit.
    set pitch $::riser_pitch
    set ::riser_pitch 1.0
    spines $ports
    set ::riser_pitch $pitch
    write_cell int1_sc
}
