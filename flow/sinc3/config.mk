# ------------------------------------------------------------------------------
# config.mk   ORFS design configuration of the sinc3 decimator
# ------------------------------------------------------------------------------
DECIM_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# ==============================================================================
# Design
# ==============================================================================

export DESIGN_NAME        = sinc3
export DESIGN_NICKNAME    = sinc3
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(DECIM_DIR)/../../rtl/sinc3.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DECIM_DIR)/constraint.sdc

# The SDC path goes under a name of its own, because the flow unsets
# SDC_FILE before clock tree synthesis and post_cts.tcl sources it again.
export DECIM_SDC          = $(SDC_FILE)

# ==============================================================================
# Corners
# ==============================================================================

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ==============================================================================
# Floorplan and placement
# ==============================================================================

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(DECIM_DIR)/make_tracks.tcl

# ==============================================================================
# Clock tree and timing repair
# ==============================================================================

# Liberty caps fanout at 8, on the clock tree as well
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Timing is repaired after the tree in post_cts.tcl, once the port delays
# count from the mean clock arrival at the registers.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(DECIM_DIR)/post_cts.tcl

# ==============================================================================
# Routing and fill
# ==============================================================================

export FASTROUTE_TCL      = $(DECIM_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 64

# Decap cells stay out of the fill. The fill goes in before detailed
# routing, so the router sees it.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL           = 1
export PRE_DETAIL_ROUTE_TCL = $(DECIM_DIR)/pre_route.tcl
