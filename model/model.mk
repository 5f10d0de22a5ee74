# ------------------------------------------------------------------------------
# model.mk   model build and the ota1 GBW and slew sweep
# ------------------------------------------------------------------------------

# The including Makefile reads this file ahead of its own first rule, so its
# default goal is saved here and put back at the end.
model_saved_goal := $(.DEFAULT_GOAL)

MODEL_DIR     := build/model
MODEL_BIN     := $(MODEL_DIR)/Vmodel_tb
MODEL_SOURCES := model/model_config.sv model/modulator_model.sv model/model_tb.sv

.PHONY: model sweep

# ==============================================================================
# Model binary
# ==============================================================================

model: $(MODEL_BIN)

$(MODEL_BIN): $(MODEL_SOURCES) model/model.mk
	@mkdir -p $(MODEL_DIR)
	verilator --binary --timing -Wall -Wno-DECLFILENAME -O3 \
	    --top-module model_tb -Mdir $(MODEL_DIR) -o Vmodel_tb $(MODEL_SOURCES)

# ==============================================================================
# GBW and slew-rate sweep
# ==============================================================================

sweep: $(MODEL_BIN)
	tclsh scripts/sweep.tcl

.DEFAULT_GOAL := $(model_saved_goal)
