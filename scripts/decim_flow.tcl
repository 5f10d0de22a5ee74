#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# decim_flow.tcl   sinc3 decimator through ORFS, slack and DRC
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "decim_flow: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} { fail "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    set run [file normalize build/decim_flow]
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set to the OpenROAD-flow-scripts flow folder"
}
set flow   $env(FLOW_HOME)
set config [file join $root flow sinc3 config.mk]
set sdc    [file join $root flow sinc3 constraint.sdc]

set make [list make -C $flow DESIGN_CONFIG=$config FLOW_HOME=$flow WORK_HOME=$run NUM_CORES=2]

# ==============================================================================
# Flow
# ==============================================================================

# ORFS does not track its configuration, so each run starts from an empty
# folder to avoid mixing stages of different settings.
file mkdir $run
foreach folder {logs objects reports results} {
    file delete -force [file join $run $folder]
}

set log [file join $run flow.log]
puts "decim_flow: running ORFS in $run (log in flow.log)"
if {[catch {exec {*}$make finish drc >& $log} message]} {
    fail "the flow failed, see $log: [lindex [split $message \n] end]"
}

set results [file join $run results ihp-sg13g2 sinc3 base]
set reports [file join $run reports ihp-sg13g2 sinc3 base]
set logs    [file join $run logs ihp-sg13g2 sinc3 base]

# ==============================================================================
# Corner libraries
# ==============================================================================

proc flow_variable {name} {
    global make
    if {[catch {exec {*}$make --no-print-directory print-$name 2>@1} text]} {
        fail "cannot read $name from the flow: $text"
    }
    if {![regexp -line "^$name: (.*)\$" $text -> value] || [string trim $value] eq ""} {
        fail "cannot read $name from the flow"
    }
    return [string trim $value]
}

set libraries(slow) [flow_variable SLOW_LIB_FILES]
set libraries(fast) [flow_variable FAST_LIB_FILES]

# ==============================================================================
# Timing, one corner at a time
# ==============================================================================

# Each corner is timed in a session of its own with only its Liberty read,
# on the flow's extraction of the routed block. The SDC is read before the
# SPEF, because a load set after the SPEF is timed wrongly.
set odb  [file join $results 6_final.odb]
set spef [file join $results 6_final.spef]
foreach path [list $odb $spef] {
    if {![file readable $path]} { fail "missing $path" }
}

set setup {}
set hold  {}
foreach corner {slow fast} {
    set script [file join $run sta_$corner.tcl]
    set channel [open $script w]
    puts $channel "read_db {$odb}"
    foreach library $libraries($corner) {
        puts $channel "read_liberty {$library}"
    }
    puts $channel "set ::clock_tree_built 1"
    puts $channel "read_sdc {$sdc}"
    puts $channel "read_spef {$spef}"
    puts $channel "report_checks -path_delay max -format full_clock_expanded -digits 3"
    puts $channel "report_checks -path_delay min -format full_clock_expanded -digits 3"
    puts $channel "report_check_types -max_slew -max_capacitance -max_fanout -violators"
    puts $channel "report_worst_slack -max -digits 4"
    puts $channel "report_worst_slack -min -digits 4"
    puts $channel "report_design_area"
    close $channel

    set report [file join $run sta_$corner.log]
    if {[catch {exec sh -c {cd "$1" && exec openroad -no_init -no_splash -exit -threads 1 "$2"} \
            sh $run $script >& $report} message]} {
        fail "timing at the $corner corner failed, see $report"
    }
    set text [slurp $report]
    if {[regexp -line {^\[ERROR} $text]} {
        fail "timing at the $corner corner reported an error, see $report"
    }
    if {![regexp -line {^worst slack max (-?[0-9.]+)$} $text -> late]
            || ![regexp -line {^worst slack min (-?[0-9.]+)$} $text -> early]} {
        fail "no worst slack in $report"
    }
    puts "decim_flow: $corner corner, setup $late ns, hold $early ns"
    lappend setup $late
    lappend hold  $early
    if {$corner eq "slow"} {
        if {![regexp -line {^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization} $text -> area utilisation]} {
            fail "no design area in $report"
        }
    }
}

# ==============================================================================
# Cells
# ==============================================================================

# Fill cells are left out of the count and the area
set final [slurp [file join $logs 6_report.log]]
if {![regexp -line {^\s*Total\s+([0-9]+)\s+([0-9.]+)$} $final -> total total_area]
        || ![regexp -line {^\s*Fill cell\s+([0-9]+)\s+([0-9.]+)$} $final -> fill fill_area]} {
    fail "no cell type report in 6_report.log"
}
set cells [expr {$total - $fill}]
set cell_area [format %.1f [expr {$total_area - $fill_area}]]
puts "decim_flow: $cells cells, $cell_area um^2, $utilisation% of the core"

# ==============================================================================
# Routing and DRC
# ==============================================================================

# Detailed routing counts from the router's metrics; KLayout's from the
# items in the report of the platform's deck.
set metrics [slurp [file join $logs 5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors":\s*([0-9]+)} $metrics -> routing]} {
    fail "no detailed-route violation count in 5_2_route.json"
}
set lyrdb [slurp [file join $reports 6_drc.lyrdb]]
if {![string match "*<report-database>*" $lyrdb]} {
    fail "6_drc.lyrdb is no KLayout report, so the DRC deck did not run"
}
set klayout [regexp -all {<item>} $lyrdb]
puts "decim_flow: $routing detailed-route and $klayout KLayout DRC violations"
if {$klayout} {
    set items [string range $lyrdb [string first <items> $lyrdb] end]
    foreach {- category} [regexp -all -inline {<category>([^<]*)</category>} $items] {
        puts "decim_flow: KLayout $category"
    }
}

# ==============================================================================
# Figures
# ==============================================================================

puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
puts "violations = [expr {$routing + $klayout}]"
