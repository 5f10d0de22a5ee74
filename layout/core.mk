# ------------------------------------------------------------------------------
# core.mk   layout and sign-off of the first integrator core
# ------------------------------------------------------------------------------
CORE_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CONFIG  := signoff/core.toml
CORE_CELLS   := ota1 int1_sc
CORE_AROUND  := bias clkgen comparator ota2 int2_sc

.PHONY: core core-layout core-png

# Generated cells are named by a hash of their parameters, so old ones are
# cleared before each run.
core-layout: $(CORE_AROUND:%=build/layout/%_schematic.spice) $(CORE_CELLS:%=build/layout/%_lvs.spice)
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	magic -dnull -noconsole -rcfile $(CORE_MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 \
	    || (tail -20 build/layout/magic.log; exit 1)
	@for cell in $(CORE_CELLS); do test -s build/layout/$$cell.mag || exit 1; done

core: netlist core-layout
	signoff run $(CORE_CONFIG)

# The schematics keep their estimated wire loads for the benches of
# signoff/modulator.toml. The drawn cells are matched against a copy without
# them, because extraction gives the wiring of the layout.
build/layout/%_lvs.spice: build/netlist/%.spice
	@mkdir -p build/layout
	grep -v ' cparasitic ' $< > $@

# The benches of the core take the blocks around it from their schematics,
# which xschem writes as top levels with their subcircuit lines commented out.
build/layout/%_schematic.spice: build/netlist/%.spice
	@mkdir -p build/layout
	sed 's/^\*\*\.subckt/.subckt/; s/^\*+ /+ /; s/^\*\*\.ends/.ends/' $< > $@

core-png: core-layout
	$(PYTHON_EXE) layout/plot.py build/layout/ota1.gds layout/ota1.png 1000
	$(PYTHON_EXE) layout/plot.py $(CORE_CELLS:%=build/layout/%.gds) layout/core.png 1400
