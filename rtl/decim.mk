# ------------------------------------------------------------------------------
# decim.mk   simulation of the sinc3 decimator
# ------------------------------------------------------------------------------

# The including Makefile reads this file ahead of its own first rule, so its
# default goal is saved here and put back at the end.
decim_saved_goal := $(.DEFAULT_GOAL)

.PHONY: decim-sim

# ==============================================================================
# Reset test and bench on the model
# ==============================================================================

decim-sim:
	tclsh scripts/decim.tcl

.DEFAULT_GOAL := $(decim_saved_goal)
