#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# sndr_model.tcl   calibrated model SNDR at -6 dBFS, both modes
# ------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source $root/scripts/profile.tcl

# As a command bench it profiles its corner first. Given a parameter file
# and a mode, as make sndr does, it runs the model alone.
lassign $argv params only
if {$params eq ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file normalize build/sndr]
    file mkdir $folder
}
set model   $profile::model
set clocks  65536
set seeds   {1 2 3 4}
set offsets {-0.02 0.02}

#        fs      OSR  bin
set modes {
  quiet  {1.28e6  128  47}
  fast   {5.12e6  64   97}
}

if {![file executable $model]} {
    puts stderr "sndr_model: $model is missing, run make model"
    exit 1
}

# ==============================================================================
# Profile
# ==============================================================================

if {$params eq ""} {
    if {[catch {profile::run $folder} figures]} {
        puts stderr $figures
        exit 1
    }
    set params $folder/params.tcl
    profile::write_params $figures $params
    dict for {name value} $figures {
        puts "profile: $name = $value"
    }
} elseif {![file readable $params] || $only ni {quiet fast}} {
    puts stderr "sndr_model: usage: sndr_model.tcl PARAMS quiet|fast"
    exit 1
} else {
    set params [file normalize $params]
    set modes [dict create $only [dict get $modes $only]]
    puts "noise: the parameter file's noise_vrms is an estimate from .noise"
}

# ==============================================================================
# Model runs
# ==============================================================================

# The spectra of four seeds are averaged, because one run scatters by about
# 0.6 dB from seed to seed.
proc sndr {name mode fs osr bin seeds dbfs args} {
    global folder clocks
    set amplitude [expr {0.6 * pow(10.0, $dbfs / 20.0)}]
    return [profile::model_sndr $folder $name $mode $fs $osr $bin $clocks $amplitude $seeds {*}$args]
}

# Peak states of one run at -3 dBFS with a comparator offset, with the
# clip taken off so that a peak past the saturation level shows
proc peaks {mode fs bin offset} {
    global model folder clocks params

    set fin [expr {$bin * $fs / $clocks}]
    set amplitude [expr {0.6 * pow(10.0, -3.0 / 20.0)}]
    set report [exec -ignorestderr $model +verilator+quiet +params=$params +mode=$mode \
        +clocks=$clocks +amplitude=$amplitude +frequency=$fin +comparator_offset=$offset \
        +${mode}_ota1_vsat=0 +${mode}_ota2_vsat=0 +out=$folder/peaks.bits]
    if {![regexp {x1_peak_v = (\S+)} $report -> x1] || ![regexp {x2_peak_v = (\S+)} $report -> x2]} {
        error "sndr_model: no peaks for $mode at $offset V"
    }
    return [list $x1 $x2]
}

if {[catch {
    dict for {mode setting} $modes {
        lassign $setting fs osr bin
        puts "${mode}_db = [sndr $mode $mode $fs $osr $bin $seeds -6.0 +params=$params]"
        puts "ideal_${mode}_db = [sndr ideal_$mode $mode $fs $osr $bin 1 -6.0]"
        if {$only ne ""} continue

        set x1 0
        set x2 0
        foreach offset $offsets {
            lassign [peaks $mode $fs $bin $offset] peak1 peak2
            set x1 [expr {max($x1, $peak1)}]
            set x2 [expr {max($x2, $peak2)}]
        }
        puts "x1_peak_${mode}_v = $x1"
        puts "x2_peak_${mode}_v = $x2"
        puts "vsat_${mode}_v = [dict get $figures ota1_gain.sat_${mode}_v]"
    }
} message]} {
    puts stderr $message
    exit 1
}
