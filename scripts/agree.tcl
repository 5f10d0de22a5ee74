#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# agree.tcl   model against transistors at +50% input, one mode
# ------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source $root/scripts/profile.tcl

set mode   [lindex $argv 0]
set folder $env(SIGNOFF_DIR)
set model  $profile::model
set span   1.2

if {$mode ni {quiet fast}} {
    puts stderr "agree: mode must be quiet or fast, not '$mode'"
    exit 1
}
if {![file executable $model]} {
    puts stderr "agree: $model is missing, run make model"
    exit 1
}

# ==============================================================================
# Transistors and profile, side by side
# ==============================================================================

if {[catch {profile::run $folder [list agree_$mode {*}$profile::block_decks]} figures]} {
    puts stderr $figures
    exit 1
}
set params $folder/params.tcl
profile::write_params $figures $params

# ==============================================================================
# Model
# ==============================================================================

if {[catch {profile::model_level $params $mode 0.3 $folder/model.bits} model_mv]} {
    puts stderr "agree: $model_mv"
    exit 1
}

set circuit_mv [dict get $figures agree_$mode.level_${mode}_p50_mv]
puts "level_${mode}_p50_mv = $circuit_mv"
puts "error_pct = [dict get $figures agree_$mode.error_pct]"
puts "model_${mode}_p50_mv = $model_mv"
puts [format "agreement_pct = %.4f" [expr {abs($model_mv - $circuit_mv) * 1e-3 / $span * 100}]]
