# ------------------------------------------------------------------------------
# profile.tcl   block benches into the model's parameter file
# ------------------------------------------------------------------------------
# Sourced by the model's command benches. Each bench deck runs once, in a
# folder of its own, through the header and netlist that signoff gives the
# command, and the figures that it prints become the model's parameters.

namespace eval profile {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable model [file join $root build model Vmodel_tb]
    variable pi    3.141592653589793

    # deck          figures it must print
    variable decks {
        ota1_gain   {gain_quiet_db gain_fast_db sat_quiet_v sat_fast_v}
        ota1_loop   {ugf_quiet_mhz ugf_fast_mhz}
        ota2_loop   {ugf_quiet_mhz ugf_fast_mhz dc_loop_gain_quiet_db dc_loop_gain_fast_db}
        ota1_slew   {sr_quiet_vus sr_fast_vus}
        noise       {vin_quiet_uvrms vin_fast_uvrms flicker_quiet_uvrms}
    }
    variable block_decks [dict keys $decks]

    # Mismatch decks of dc_model, which runs no transient
    dict set decks ota1_offset {offset_residual_mv offset_raw_mv}
    dict set decks int1_caps   {cs_p_ff cs_n_ff ci_p_ff ci_n_ff}

    # Whole-modulator decks that the agree benches run beside the profile
    dict set decks agree_fast  {level_fast_p50_mv error_pct}
    dict set decks agree_quiet {level_quiet_p50_mv error_pct}

    # Commands run on a deck's folder after it
    variable post {
        noise       {python3 -m measure.noise --run}
        agree_fast  {python3 -m measure.dclevel --skip 24 --run}
        agree_quiet {python3 -m measure.dclevel --skip 24 --run}
    }
}

# ==============================================================================
# Decks
# ==============================================================================

# The bench's own includes are made absolute, because each deck runs in a
# folder of its own under the command's run folder.
proc profile::write_deck {name folder} {
    variable root

    set source [open $root/benches/$name.sp]
    set lines [split [read $source] \n]
    close $source

    set deck [open $folder/$name.sp w]
    puts $deck "* $name for the model's profile"
    puts $deck ".include $::env(SIGNOFF_HEADER)"
    puts $deck ".include $::env(SIGNOFF_NETLIST)"
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
            set line ".include [file normalize [file join $root benches $path]]"
        }
        puts $deck $line
    }
    close $deck
}

# ==============================================================================
# Runs
# ==============================================================================

# Every deck starts at once, one ngspice each, and the call returns when the
# last has finished. A run that exits with an error, prints an ngspice error
# or leaves out a figure fails the bench.
proc profile::run {folder {names {}}} {
    variable decks
    variable block_decks
    variable post

    if {![llength $names]} {
        set names $block_decks
    }

    set ::profile::errors {}
    set pipes {}
    foreach name $names {
        set where $folder/$name
        file mkdir $where
        write_deck $name $where
        set pipe [open "|sh -c {cd $where && exec ngspice -b $name.sp} 2>@1" r]
        fconfigure $pipe -blocking 0
        dict set pipes $pipe $name
        set ::profile::text($pipe) ""
        fileevent $pipe readable [list profile::collect $pipe]
    }

    set ::profile::open [dict size $pipes]
    set ::profile::failed {}
    while {$::profile::open > 0} {
        vwait ::profile::open
    }

    set figures {}
    foreach {pipe name} $pipes {
        set text $::profile::text($pipe)
        set log [open $folder/$name/run.log w]
        puts -nonewline $log $text
        close $log
        if {[dict exists $::profile::errors $pipe]} {
            lappend ::profile::failed "$name: [dict get $::profile::errors $pipe]"
        }

        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*error} $line]} {
                lappend ::profile::failed "$name: $line"
            }
        }

        if {[dict exists $post $name]} {
            if {[catch {exec {*}[dict get $post $name] $folder/$name 2>@1} result]} {
                lappend ::profile::failed "$name: $result"
            }
            append text \n$result
        }

        foreach figure [dict get $decks $name] {
            if {![regexp -line "^\\s*$figure\\s*=\\s*(\\S+)" $text -> value]
                || ![string is double -strict $value]} {
                lappend ::profile::failed "$name: no figure $figure"
                continue
            }
            dict set figures $name.$figure $value
        }
    }

    if {[llength $::profile::failed]} {
        error "profile: [join $::profile::failed {; }]"
    }
    return $figures
}

proc profile::collect {pipe} {
    append ::profile::text($pipe) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        dict set ::profile::errors $pipe $message
    }
    incr ::profile::open -1
}

# ==============================================================================
# Parameters
# ==============================================================================

# Capacitance of a cap_cmim from its drawn size, with the kit's area
# capacitance at its typical value and its perimeter capacitance
proc profile::cmim {w l} {
    return [expr {1.5e-3 * $w * $l + 40e-12 * 2 * ($w + $l)}]
}

# a2 and b2 of the second integrator, from the capacitors of int2_sc in the
# netlist that signoff gives the command, P and N averaged
proc profile::int2_ratios {} {
    set source [open $::env(SIGNOFF_NETLIST)]
    set text [read $source]
    close $source
    if {![regexp -nocase {\.subckt\s+int2_sc\M(.*?)\n\.ends} $text -> body]} {
        error "profile: no int2_sc in $::env(SIGNOFF_NETLIST)"
    }
    foreach name {csa csb ci} {
        set total($name) 0
        set count($name) 0
    }
    foreach line [split $body \n] {
        if {![regexp -nocase {^x(csa|csb|ci)[pn]\s.*cap_cmim\s+w=([0-9.e+-]+)u\s+l=([0-9.e+-]+)u} $line -> name w l]} {
            continue
        }
        set name [string tolower $name]
        set total($name) [expr {$total($name) + [cmim [expr {$w * 1e-6}] [expr {$l * 1e-6}]]}]
        incr count($name)
    }
    foreach name {csa csb ci} {
        if {$count($name) != 2} {
            error "profile: int2_sc holds $count($name) capacitors $name, not 2"
        }
    }
    return [list [expr {$total(csa) / $total(ci)}] [expr {$total(csb) / $total(ci)}]]
}

# The file holds each mode's figure as quiet_NAME and fast_NAME, each under
# a comment that names the bench that gave it.
proc profile::write_params {figures path} {
    variable pi

    lassign [int2_ratios] a2 b2
    set file [open $path w]
    puts $file "# model parameters at corner $::env(SIGNOFF_CORNER), from the block benches of this run"
    puts $file "# noise_vrms is an estimate from .noise (thermal) plus the chopped flicker estimate"
    puts $file "# int2_sc in the netlist, Cs2a / Ci2 and Cs2b / Ci2 from their drawn sizes"
    puts $file [format "%-24s %.6g" a2 $a2]
    puts $file [format "%-24s %.6g" b2 $b2]
    foreach mode {quiet fast} {
        set ugf1   [expr {[dict get $figures ota1_loop.ugf_${mode}_mhz] * 1e6}]
        set tau1   [expr {1.0 / (2 * $pi * $ugf1)}]
        set ugf2   [expr {[dict get $figures ota2_loop.ugf_${mode}_mhz] * 1e6}]

        # ota2's loop gain at DC over its p2 feedback factor 1 / (1 + a2 + b2)
        set gain2 [expr {[dict get $figures ota2_loop.dc_loop_gain_${mode}_db] \
                         + 20 * log10(1 + $a2 + $b2)}]

        # The chopped flicker estimate is the quiet band's. In the fast band the
        # thermal figure is 8 times wider and the folded flicker is nearly white.
        set flicker [expr {[dict get $figures noise.flicker_quiet_uvrms] * 1e-6}]
        if {$mode eq "fast"} {
            set flicker [expr {$flicker * sqrt(8.0)}]
        }
        set thermal [expr {[dict get $figures noise.vin_${mode}_uvrms] * 1e-6}]

        set rows [list \
            ota1_a0_db  [dict get $figures ota1_gain.gain_${mode}_db]  "ota1_gain, least gain over +-0.4 V" \
            ota1_tau    $tau1                                         "ota1_loop, 1 / (2 pi f) at the p2 loop crossover" \
            ota1_sr     [expr {[dict get $figures ota1_slew.sr_${mode}_vus] * 1e6}] "ota1_slew, 20% to 80% of the full-scale step" \
            ota1_vsat   [dict get $figures ota1_gain.sat_${mode}_v]   "ota1_gain, output swing at the sweep's ends" \
            ota2_a0_db  $gain2                                        "ota2_loop, DC loop gain over its feedback factor" \
            ota2_tau    [expr {1.0 / (2 * $pi * $ugf2)}]              "ota2_loop, 1 / (2 pi f) at the p2 loop crossover" \
            ota2_vsat   [dict get $figures ota1_gain.sat_${mode}_v]   "ota1_gain, ota2 is the same folded cascode" \
            noise_vrms  [expr {hypot($thermal, $flicker)}]            "noise, .noise estimate, thermal and chopped flicker"]
        foreach {name value source} $rows {
            puts $file "# $source"
            puts $file [format "%-24s %.6g" ${mode}_$name $value]
        }
    }
    close $file
}

# ==============================================================================
# Model DC level
# ==============================================================================

# A DC run is the reset's release, 32 dropped decisions, the 160 of the
# window and one to stop on, as in the transistors' record after its reset.
# Returns the level in mV that measure.dclevel reads from the bits.
proc profile::model_level {params mode level bits args} {
    variable model
    exec -ignorestderr $model +verilator+quiet \
        +params=$params +mode=$mode +dc=$level +clocks=193 +out=$bits {*}$args
    set report [exec python3 -m measure.dclevel --bits $bits]
    if {![regexp {level_mv = (\S+)} $report -> level_mv]} {
        error "no model level in '$report'"
    }
    return $level_mv
}

# ==============================================================================
# Model SNDR
# ==============================================================================

# In-band SNDR of a sine on bin over the averaged spectra of the seeds
proc profile::model_sndr {folder name mode fs osr bin clocks amplitude seeds args} {
    variable model
    set fin  [expr {$bin * $fs / $clocks}]
    set band [expr {$fs / (2.0 * $osr)}]
    set files {}
    foreach seed $seeds {
        set bits [file join $folder ${name}_$seed.bits]
        exec -ignorestderr $model +verilator+quiet +mode=$mode \
            +clocks=$clocks +amplitude=$amplitude +frequency=$fin +seed=$seed +out=$bits {*}$args
        lappend files $bits
    }
    set report [exec -ignorestderr python3 -m measure.bitstream {*}$files \
        --fs $fs --band $band --fin $fin]
    file delete {*}$files
    if {![regexp {sndr_db = (\S+)} $report -> figure]} {
        error "no SNDR for $name in '$report'"
    }
    return $figure
}
