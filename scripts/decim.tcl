#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# decim.tcl   sinc3 reset test and bench on the model
# ------------------------------------------------------------------------------

cd [file join [file dirname [info script]] ..]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder build/decim
}

set clocks  16384
set sources {model/model_config.sv model/modulator_model.sv rtl/sinc3.sv benches/decim/decim_tb.sv}
set clipped {+ota1_vsat=0.4 +ota2_vsat=0.4}

# Full scale is 0.6 V, so +99% is 0.594 V and +105% is 0.63 V. The ideal
# integrators grow without bound at +105%, so those runs clip at the OTA swing.
# The MODE changes fall in mid-word, at phase 20 of 32 and 6 of 16.
#   case             mode   stream  plusargs
set cases [list \
    quiet_ones       quiet  ones    {} \
    quiet_zeros      quiet  zeros   {} \
    fast_ones        fast   ones    {} \
    fast_zeros       fast   zeros   {} \
    quiet_99         quiet  model   {+dc=0.594 +positive} \
    fast_99          fast   model   {+dc=0.594 +positive} \
    quiet_105        quiet  model   [list +dc=0.63 +positive {*}$clipped] \
    fast_105         fast   model   [list +dc=0.63 +positive {*}$clipped] \
    quiet_to_fast    quiet  model   {+dc=-0.3 +switch_at=4117} \
    fast_to_quiet    fast   model   {+dc=-0.3 +switch_at=4103} \
]

# ==============================================================================
# Helpers
# ==============================================================================

proc abort {message} {
    puts stderr "decim: $message"
    exit 1
}

# Runs a tool with its output in a log, and stops on a non-zero exit
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        abort "[file tail [lindex $args 0]] failed, see $log: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

# The one line that matches pattern, or a stop when there is none or more
proc figure {text pattern log} {
    set found [regexp -all -inline -line -- $pattern $text]
    if {[llength $found] != 2} {
        abort "expected one line matching '$pattern' in $log, found [expr {[llength $found] / 2}]"
    }
    return [lindex $found 1]
}

# ==============================================================================
# Tools and folder
# ==============================================================================

foreach tool {iverilog vvp verilator make} {
    if {[auto_execok $tool] eq ""} {
        abort "$tool is not on PATH"
    }
}
file mkdir $folder

# ==============================================================================
# Icarus reset test
# ==============================================================================

run $folder/reset_build.log iverilog -g2012 -o $folder/decim_reset.vvp \
    benches/decim/decim_reset_tb.sv rtl/sinc3.sv
set text [run $folder/reset.log vvp -n $folder/decim_reset.vvp]
set unknowns [figure $text {^unknowns = (\d+)$} $folder/reset.log]

# ==============================================================================
# Verilator bench
# ==============================================================================

run $folder/bench_build.log verilator --binary --timing -Wall -O3 -j 2 \
    --top-module decim_tb -Mdir $folder/verilator -o Vdecim_tb {*}$sources
set binary $folder/verilator/Vdecim_tb

set failures 0
foreach {name mode stream plusargs} $cases {
    set log $folder/$name.log
    set text [run $log $binary +mode=$mode +stream=$stream +clocks=$clocks {*}$plusargs]
    set count [figure $text {^decim_tb: result (\d+) failures$} $log]
    set words [figure $text {^decim_tb: stream \S+, (\d+) words checked} $log]
    puts [format "  %-16s %5d words %6d failures" $name $words $count]
    incr failures $count
}

puts "unknowns = $unknowns"
puts "failures = $failures"
