# ------------------------------------------------------------------------------
# flow.mk   sinc3 decimator through the stock OpenROAD flow
# ------------------------------------------------------------------------------
.PHONY: decim-flow

# FLOW_HOME must name the flow folder of OpenROAD-flow-scripts
decim-flow:
	tclsh scripts/decim_flow.tcl
