# ------------------------------------------------------------------------------
# constraint.sdc   sinc3 decimator at the fast-mode sample rate
# ------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

set clk_period 195.0

# ==============================================================================
# Clock
# ==============================================================================

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ==============================================================================
# Drive, load and derate
# ==============================================================================

set inputs  [get_ports {rst_n mode bit_in}]
set outputs [get_ports {data[*] valid}]

set_driving_cell -lib_cell sg13g2_buf_4 [concat $inputs [get_ports clk]]
set_load 0.010 $outputs
set_max_fanout 8 [current_design]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Port budgets
# ==============================================================================

# The comparator's decision, MODE and RST_N are all launched on clk, so
# each port gets a fifth of the period either side of the decimator.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay  {*}$outside -min 0.1                       $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0                       $outputs
