# ------------------------------------------------------------------------------
# plots.mk   datasheet plots from the model and the noise bench
# ------------------------------------------------------------------------------
PLOT_PARAMS ?= build/params/tt.tcl
PLOT_NOISE  ?= build/profile/tt/spec/sndr_model/tt/noise

.PHONY: plots

# matplotlib serves the plots alone, so the test venv goes without it
$(VENV)/plots-ready: $(VENV)/ready
	$(VENV)/bin/python -m pip install -q matplotlib
	touch $@

# The profile is not a prerequisite, because making it runs the block
# decks through signoff: `make profile CORNER=tt` writes both inputs.
plots: $(MODEL_BIN) $(VENV)/plots-ready
	python scripts/plots.py --params $(PLOT_PARAMS) --noise $(PLOT_NOISE)

# The datasheet's table of rows at every corner, from the last full
# signoff run of the modulator; RESULTS_RUN names that run in the table.
RESULTS_RUN ?= the last signoff run of signoff/modulator.toml

.PHONY: results

results: venv
	python scripts/results_table.py build/signoff/modulator/spec/values.csv \
	    --config signoff/modulator.limits.toml signoff/modulator.toml \
	    --run "$(RESULTS_RUN)" --out doc/results.rst
