#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# modulator_tt.tcl   whole modulator at 0 and -50%, four runs side by side
# ------------------------------------------------------------------------------
# One ngspice run for each case, started together so that the four long
# transients share the machine's cores; each writes the record that
# measure.dclevel reads.

set root   [pwd]
set folder $env(SIGNOFF_DIR)

# mode level fast clock stop step
set cases {
    {quiet 0   0 1.28e6 170.6u 2n}
    {quiet m50 0 1.28e6 170.6u 2n}
    {fast  0   1 5.12e6 43.4u  2n}
    {fast  m50 1 5.12e6 43.4u  2n}
}
array set inputs {0 0 m50 -0.3}

# ==============================================================================
# Decks
# ==============================================================================

set runs {}
foreach case $cases {
    lassign $case mode level fast clock stop step
    set name dclevel_${mode}_${level}
    set deck [open $folder/$name.sp w]
    puts $deck "* $name"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include $root/benches/rig.spice"
    puts $deck "xrig clk bit vdda rig fast=$fast fclk=$clock vin=$inputs($level)"
    puts $deck ".tran 20n $stop 0 $step uic"
    puts $deck ".save v(clk) v(bit)"
    puts $deck ".control"
    puts $deck "run"
    puts $deck "set wr_singlescale"
    puts $deck "set wr_vecnames"
    puts $deck "wrdata $folder/$name.txt v(clk) v(bit)"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    lappend runs $name
}

# ==============================================================================
# Runs
# ==============================================================================

set open 0
foreach name $runs {
    set pipe [open "|ngspice -b $folder/$name.sp 2>@1" r]
    fconfigure $pipe -blocking 0
    set logs($pipe) [open $folder/$name.log w]
    set names($pipe) $name
    fileevent $pipe readable [list collect $pipe]
    incr open
}

set failed {}
proc collect {pipe} {
    global logs names open failed
    puts -nonewline $logs($pipe) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        lappend failed "$names($pipe): $message"
    }
    close $logs($pipe)
    incr open -1
}
while {$open > 0} {
    vwait open
}

# The logs go to standard output, where an ngspice error fails the bench.
foreach name $runs {
    set log [open $folder/$name.log]
    puts [read $log]
    close $log
}
if {[llength $failed]} {
    puts stderr "modulator_tt: [join $failed {; }]"
    exit 1
}

if {[catch {exec python3 -m measure.dclevel --run $folder --skip 24 2>@1} result]} {
    puts stderr "modulator_tt: $result"
    exit 1
}
puts $result
