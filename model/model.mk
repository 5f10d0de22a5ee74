# ------------------------------------------------------------------------------
# model.mk   model build and the ota1 GBW and slew sweep
# ------------------------------------------------------------------------------

# The including Makefile reads this file ahead of its own first rule, so its
# default goal is saved here and put back at the end.
model_saved_goal := $(.DEFAULT_GOAL)

MODEL_DIR     := build/model
MODEL_BIN     := $(MODEL_DIR)/Vmodel_tb
MODEL_SOURCES := model/model_config.sv model/modulator_model.sv model/model_tb.sv

.PHONY: model sweep profile sndr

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

# ==============================================================================
# Profile and SNDR at one corner
# ==============================================================================

# The profile is the sndr_model bench's own: its block decks at the corner,
# through signoff, with the parameter file that they give copied out. The
# bench's verdict on its rows does not stop the copy.
PARAMS := build/params/$(CORNER).tcl

profile: netlist model venv core-layout
	@mkdir -p build/params build/profile
	-signoff sim $(CONFIG) sndr_model --corner $(CORNER) --out build/profile/$(CORNER) \
	    > build/profile/$(CORNER).log 2>&1
	@cat build/profile/$(CORNER).log
	cp build/profile/$(CORNER)/spec/sndr_model/$(CORNER)/params.tcl $(PARAMS)
	@echo "profile: $(PARAMS)"

$(PARAMS):
	$(MAKE) profile CORNER=$(CORNER)

sndr: $(MODEL_BIN) venv $(PARAMS)
	tclsh scripts/sndr_model.tcl $(PARAMS) $(MODE)

.DEFAULT_GOAL := $(model_saved_goal)
