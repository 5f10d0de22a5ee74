#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# sweep.tcl   ota1 GBW and slew-rate sweep on the model
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source $root/scripts/profile.tcl

set model   $profile::model
set work    build/sweep
set clocks  65536
set seeds   {1 2 3 4}
set dbfs    -6.0
set allowed 0.5
set beta    0.8
set pi      3.141592653589793

# Tone bins keep the third and fifth harmonics in band.
#        fs      OSR  noise  bin  GBW (MHz)                   SR (V/us)
set modes {
  quiet  1.28e6  128  14e-6  47   {0.5 0.75 1.25 2.5 5 12.5}  {0.5 0.75 1.25 2.5 5 12.5}
  fast   5.12e6  64   20e-6  97   {2 3 5 10 20 50}            {2 3 5 10 20 50}
}

set amplitude [expr {0.6 * pow(10.0, $dbfs / 20.0)}]
file delete -force $work
file mkdir $work

if {![file executable $model]} {
    puts stderr "sweep: $model is missing, run make model"
    exit 1
}

# ==============================================================================
# Model runs and their SNDR
# ==============================================================================

# One estimate varies by about 0.6 dB from seed to seed, more than the 0.5 dB
# allowed, so every point averages the spectra of the same seeds.
proc sndr_of {name mode fs osr bin length seeds args} {
    global work amplitude
    return [profile::model_sndr $work $name $mode $fs $osr $bin $length $amplitude $seeds {*}$args]
}

# ==============================================================================
# Ideal loop
# ==============================================================================

# Loop-design figures come from 2^17 clocks with tones at 0.15 to 0.75 of the
# band edge, so these runs follow suit.
set fractions {0.15 0.45 0.75}
puts "Ideal loop SQNR (dB), no noise or nonideality, -6 dBFS, 131072 clocks"
puts [format "  %-22s%8s%8s%8s" "mode \\ tone / band" {*}$fractions]
foreach {mode fs osr noise bin gbw_list sr_list} $modes {
    set edge [expr {131072 / (2 * $osr)}]
    set line [format "  %-22s" $mode]
    foreach fraction $fractions {
        set tone [expr {int($fraction * $edge) | 1}]
        append line [format "%8.2f" [sndr_of ideal_${mode}_$tone $mode $fs $osr $tone 131072 1]]
    }
    puts $line
}
puts ""

# ==============================================================================
# Sweep
# ==============================================================================

foreach {mode fs osr noise bin gbw_list sr_list} $modes {
    set common [list +ota1_a0_db=60 +ota2_a0_db=60 +ota1_vsat=0.4 +ota2_vsat=0.4 \
        +ota1_beta=$beta +noise_vrms=$noise]

    set ideal [sndr_of settled_$mode $mode $fs $osr $bin $clocks $seeds {*}$common]
    set floor [expr {$ideal - $allowed}]

    foreach gbw $gbw_list {
        foreach sr $sr_list {
            set result($gbw,$sr) [sndr_of ${mode}_${gbw}_${sr} $mode $fs $osr $bin $clocks $seeds \
                {*}$common +ota1_gbw=${gbw}e6 +ota1_sr=${sr}e6]
        }
    }

    # Table
    puts [format "%s mode, SNDR (dB) at %.0f dBFS, %d runs of %d clocks, %.0f uVrms noise, A0 60 dB, Vsat 0.4 V" \
        [string totitle $mode] $dbfs [llength $seeds] $clocks [expr {$noise * 1e6}]]
    puts [format "  ideal settling %.2f dB, limit %.2f dB" $ideal $floor]
    set line [format "  %-22s" "GBW (MHz) \\ SR (V/us)"]
    foreach sr $sr_list { append line [format "%8s" $sr] }
    puts $line
    foreach gbw $gbw_list {
        set line [format "  %-22s" $gbw]
        foreach sr $sr_list { append line [format "%8.2f" $result($gbw,$sr)] }
        puts $line
    }

    # Least point whose own figure and every figure at larger GBW and SR hold the limit
    set chosen {}
    foreach gbw $gbw_list {
        foreach sr $sr_list {
            set holds 1
            foreach upper_gbw $gbw_list {
                foreach upper_sr $sr_list {
                    if {$upper_gbw >= $gbw && $upper_sr >= $sr && $result($upper_gbw,$upper_sr) < $floor} {
                        set holds 0
                    }
                }
            }
            if {$holds} {
                set chosen [list $gbw $sr]
                break
            }
        }
        if {[llength $chosen]} break
    }

    if {![llength $chosen]} {
        puts "  no point of the sweep holds the limit"
    } else {
        lassign $chosen gbw sr
        set tau [expr {1.0 / (2.0 * $pi * $gbw * 1e6 * $beta)}]
        puts [format "  least: GBW %s MHz, SR %s V/us, SNDR %.2f dB, margin %.2f dB, tau %.1f ns" \
            $gbw $sr $result($gbw,$sr) [expr {$result($gbw,$sr) - $floor}] [expr {$tau * 1e9}]]
    }
    puts ""
}
