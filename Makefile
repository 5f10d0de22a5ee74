# ------------------------------------------------------------------------------
# Makefile   netlists, benches, model and tests of the modulator
# ------------------------------------------------------------------------------
CORNER ?= tt
MODE   ?= quiet
CONFIG := signoff/modulator.toml

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

# The measurements and tests run in a venv of the project's own, so that a
# fresh clone needs nothing but make and a Python 3 with its venv module.
PYTHON_BASE := $(firstword $(wildcard /usr/bin/python3) python3)
VENV        := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlist venv modulator decim test signoff clean

include model/model.mk

all: netlist

# ==============================================================================
# Schematic netlists
# ==============================================================================

# xschem exits without a netlist when its HOME has no .xschem folder, so it gets one of its own.
build/netlist/%.spice: xschem/%.sch xschemrc
	@mkdir -p build/netlist build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem --rcfile xschemrc -n -s -q -x -o build/netlist $<
	@test -s $@

netlist: $(NETLISTS)

# ==============================================================================
# Python environment
# ==============================================================================

venv: $(VENV)/ready

$(VENV)/ready:
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q numpy pytest
	touch $@

# ==============================================================================
# Whole modulator at one corner
# ==============================================================================

# The agree benches run the whole modulator at +50% input and print its level.
# They take ota1 and int1_sc from the merged extraction that core-layout writes.
# The bench also runs the model beside the circuit for its agreement row;
# the job passes on its own row, modulator_$(MODE), and fails unless that
# row is met.
modulator: netlist model venv core-layout
	@mkdir -p build/signoff
	-signoff sim $(CONFIG) agree_$(MODE) --corner $(CORNER) --out build/signoff/make_modulator \
	    > build/signoff/make_modulator.log 2>&1
	@cat build/signoff/make_modulator.log
	@grep -q '^row modulator_$(MODE), met' build/signoff/make_modulator.log

# ==============================================================================
# Decimator
# ==============================================================================

# The reset test and the bench on the model, then the flow
decim: decim-sim decim-flow

# ==============================================================================
# Tests and sign-off
# ==============================================================================

test: netlist model venv
	python -m pytest -q tests

signoff: netlist model venv core-layout
	signoff run signoff/core.toml -j $(shell nproc)
	signoff run $(CONFIG) -j $(shell nproc)

clean:
	rm -rf build

include layout/core.mk
include benches/crossings.mk
include benches/regress/regress.mk
include rtl/decim.mk
include rtl/flow.mk
include doc/plots.mk
