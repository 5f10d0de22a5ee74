# ------------------------------------------------------------------------------
# core.mk   layout and sign-off of the first integrator core
# ------------------------------------------------------------------------------
CORE_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CONFIG  := signoff/core.toml
CORE_CELLS   := ota1 int1_sc
CORE_AROUND  := bias clkgen comparator ota2 int2_sc

.PHONY: core core-layout core-extract core-png

# Generated cells are named by a hash of their parameters, so old ones are
# cleared before each run.
core-layout: $(CORE_AROUND:%=build/layout/%_schematic.spice) $(CORE_CELLS:%=build/layout/%_lvs.spice)
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	magic -dnull -noconsole -rcfile $(CORE_MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 \
	    || (tail -20 build/layout/magic.log; exit 1)
	@for cell in $(CORE_CELLS); do test -s build/layout/$$cell.mag || exit 1; done
	$(core_extract)

core-extract:
	$(core_extract)

core: netlist core-layout
	signoff run $(CORE_CONFIG)

# The schematics keep their estimated wire loads for runs with --schematic.
# The drawn cells are matched against a copy without them, because
# extraction gives the wiring of the layout.
build/layout/%_lvs.spice: build/netlist/%.spice
	@mkdir -p build/layout
	grep -v ' cparasitic ' $< > $@

# The benches of the core take the blocks around it from their schematics,
# which xschem writes as top levels with their subcircuit lines commented out.
build/layout/%_schematic.spice: build/netlist/%.spice
	@mkdir -p build/layout
	sed 's/^\*\*\.subckt/.subckt/; s/^\*+ /+ /; s/^\*\*\.ends/.ends/' $< > $@

# ==============================================================================
# Merged-finger extraction
# ==============================================================================

# Magic flattens each drawn cell and writes one capacitance-only extraction
# twice: finger by finger (%_fingers.spice) and with parallel fingers merged
# into one device with M (%_merged.spice), which layout/fingers.awk writes
# for simulation from Magic's two. signoff/modulator.toml simulates the
# merged one.
CORE_EXTRACT_TCL = "crashbackups stop" "drc off" "locking disable" \
    "load $(1)" "select top cell" "expand" "flatten $(1)_flat" "load $(1)_flat" \
    "extract do local" "extract no resistance" "extract do aliases" "extract all" \
    "ext2spice lvs" "ext2spice hierarchy off" "ext2spice subcircuit top on" "ext2spice cthresh 0" \
    "ext2spice merge none" "ext2spice -o $(1)_fingers.ext.spice" \
    "ext2spice merge conservative" "ext2spice -o $(1)_merged.ext.spice" "quit -noprompt"

define core_extract
@cd build/layout && for cell in $(CORE_CELLS); do \
    echo "extract $$cell"; \
    printf '%s\n' $(call CORE_EXTRACT_TCL,$${cell}) \
        | magic -dnull -noconsole -rcfile $(CORE_MAGICRC) > $${cell}_extract.log 2>&1 \
        || { tail -20 $${cell}_extract.log; exit 1; }; \
    awk -v cell=$$cell -f $(CURDIR)/layout/fingers.awk $${cell}_fingers.ext.spice $${cell}_merged.ext.spice \
        $${cell}_merged.ext.spice $${cell}_fingers.ext.spice || exit 1; \
    mv $${cell}_merged.spice.new $${cell}_merged.spice; \
done
endef

core-png: core-layout
	$(PYTHON_EXE) layout/plot.py build/layout/ota1.gds layout/ota1.png 1000
	$(PYTHON_EXE) layout/plot.py $(CORE_CELLS:%=build/layout/%.gds) layout/core.png 1400
