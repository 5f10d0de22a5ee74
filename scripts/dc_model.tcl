#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# dc_model.tcl   untrimmed model DC level of one mismatch sample
# ------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source $root/scripts/profile.tcl

set folder $env(SIGNOFF_DIR)
set model  $profile::model
set span   1.2
set levels {0 0.3 -0.3}

# The comparator's offset is shaped by the loop. Its sample comes from a
# transient, which these runs leave out, so both signs of the comparator
# row's bound are applied instead and the worse level is kept.
set comparator_offsets {-0.02 0.02}

if {![file executable $model]} {
    puts stderr "dc_model: $model is missing, run make model"
    exit 1
}

# ==============================================================================
# Operating-point, DC and AC decks of this sample
# ==============================================================================

if {[catch {profile::run $folder {ota1_gain ota1_offset int1_caps}} figures]} {
    puts stderr $figures
    exit 1
}

# Cs carries both the input and the DAC charge, so its own mismatch leaves
# their ratio exact; the sample moves a1 and b1 through Cs / Ci.
set cs [expr {[dict get $figures int1_caps.cs_p_ff] + [dict get $figures int1_caps.cs_n_ff]}]
set ci [expr {[dict get $figures int1_caps.ci_p_ff] + [dict get $figures int1_caps.ci_n_ff]}]
set ratio [expr {$cs / $ci}]

set params $folder/params.tcl
set file [open $params w]
puts $file "# model parameters of sample $env(SIGNOFF_SEED) at corner $env(SIGNOFF_CORNER)"
puts $file "# int1_caps, Cs / Ci of the sample"
puts $file [format "%-24s %.6g" a1 $ratio]
puts $file [format "%-24s %.6g" b1 $ratio]
puts $file "# ota1_offset, input-referred offset that the choppers leave"
puts $file [format "%-24s %.6g" offset [expr {[dict get $figures ota1_offset.offset_residual_mv] * 1e-3}]]
foreach mode {quiet fast} {
    puts $file "# ota1_gain, least gain over +-0.4 V"
    puts $file [format "%-24s %.6g" ${mode}_ota1_a0_db [dict get $figures ota1_gain.gain_${mode}_db]]
    puts $file "# ota1_gain, output swing at the sweep's ends"
    puts $file [format "%-24s %.6g" ${mode}_ota1_vsat [dict get $figures ota1_gain.sat_${mode}_v]]
}
close $file

# ==============================================================================
# Model runs
# ==============================================================================

foreach mode {quiet fast} {
    set worst 0
    foreach level $levels {
        foreach comparator $comparator_offsets {
            set bits $folder/model_${mode}.bits
            if {[catch {profile::model_level $params $mode $level $bits \
                    +comparator_offset=$comparator} level_mv]} {
                puts stderr "dc_model: $mode at $level V: $level_mv"
                exit 1
            }
            set worst [expr {max($worst, abs($level_mv * 1e-3 - $level) / $span * 100)}]
        }
    }
    puts [format "error_${mode}_pct = %.4f" $worst]
}
puts "cs_ci_ratio = $ratio"
