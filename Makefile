# ------------------------------------------------------------------------------
# Makefile   netlists, benches, model and tests of the modulator
# ------------------------------------------------------------------------------
CORNER ?= tt
MODE   ?= quiet
CONFIG := signoff/modulator.toml

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist schematics modulator test signoff clean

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

# The schematics are written by their drafting scripts, which hold the sizes.
schematics:
	for script in clkgen comparator integrators ota_bias; do python3 scripts/schematics/$$script.py || exit 1; done

# ==============================================================================
# Whole modulator at one corner
# ==============================================================================

# The agree benches run the whole modulator at +50% input and print its level.
modulator: netlist
	signoff sim $(CONFIG) agree_$(MODE) --corner $(CORNER) --out build/signoff/make_modulator

# ==============================================================================
# Tests and sign-off
# ==============================================================================

test: netlist
	python3 -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
