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
# into one device with M (%_merged.spice). signoff/modulator.toml simulates
# the merged one.
CORE_EXTRACT_TCL = "crashbackups stop" "drc off" "locking disable" \
    "load $(1)" "select top cell" "expand" "flatten $(1)_flat" "load $(1)_flat" \
    "extract do local" "extract no resistance" "extract do aliases" "extract all" \
    "ext2spice lvs" "ext2spice hierarchy off" "ext2spice subcircuit top on" "ext2spice cthresh 0" \
    "ext2spice merge none" "ext2spice -o $(1)_fingers.ext.spice" \
    "ext2spice merge conservative" "ext2spice -o $(1)_merged.ext.spice" "quit -noprompt"

define core_extract
$(file >build/layout/fingers.awk,$(CORE_FINGERS_AWK))
@cd build/layout && for cell in $(CORE_CELLS); do \
    echo "extract $$cell"; \
    printf '%s\n' $(call CORE_EXTRACT_TCL,$${cell}) \
        | magic -dnull -noconsole -rcfile $(CORE_MAGICRC) > $${cell}_extract.log 2>&1 \
        || { tail -20 $${cell}_extract.log; exit 1; }; \
    awk -v cell=$$cell -f fingers.awk $${cell}_fingers.ext.spice $${cell}_merged.ext.spice \
        $${cell}_merged.ext.spice $${cell}_fingers.ext.spice || exit 1; \
    mv $${cell}_merged.spice.new $${cell}_merged.spice; \
done
endef

# Magic gives a merged device its first finger's junction areas and
# perimeters times M. That gave TAIL of ota1 29% too much junction area,
# FOLDP 20% and FOLDN 2%, and SUMP of int1_sc 20% too little, SUMN none.
# Each merged device therefore gets its group's sums over M, node by node
# from the finger-by-finger netlist. pre_layout=0 makes the models take these
# areas instead of their own estimate, as signoff does for Magic's netlist.
# Passes: fingers (sums), merged (M of each group), merged (written),
# fingers (written). The run fails unless fingers and wiring agree.
define CORE_FINGERS_AWK
function number(text,   unit, scale) {
    unit = substr(text, length(text))
    scale = index("fpnum", unit)
    if (!scale)
        return text + 0
    return substr(text, 1, length(text) - 1) * 1e-15 * 1000 ^ (scale - 1)
}

function read_sizes(   n, pair) {
    split("", size)
    size["m"] = 1
    for (n = 7; n <= NF; n++) {
        split($$n, pair, "=")
        size[tolower(pair[1])] = pair[2]
    }
}

function group(   first, second) {
    first = $$2
    second = $$4
    if (first > second) {
        first = $$4
        second = $$2
    }
    return $$6 SUBSEP $$3 SUBSEP $$5 SUBSEP first SUBSEP second SUBSEP size["w"] SUBSEP size["l"]
}

FNR == 1 {
    pass++
}

# devices
/^X/ && $$6 ~ /^sg13_/ {
    read_sizes()
    key = group()
    count = number(size["m"])
    if (pass == 1) {
        fingers += count
        area[key, $$2] += count * number(size["ad"])
        area[key, $$4] += count * number(size["as"])
        perimeter[key, $$2] += count * number(size["pd"])
        perimeter[key, $$4] += count * number(size["ps"])
        next
    }
    if (pass == 2) {
        total[key] += count
        next
    }
    if (pass == 3) {
        merged_fingers += count
        merged++
        share = total[key] * ($$2 == $$4 ? 2 : 1)
        for (n = 7; n <= NF; n++) {
            split($$n, pair, "=")
            name = tolower(pair[1])
            if (name == "ad")
                $$n = "ad=" sprintf("%.6g", area[key, $$2] / share)
            else if (name == "as")
                $$n = "as=" sprintf("%.6g", area[key, $$4] / share)
            else if (name == "pd")
                $$n = "pd=" sprintf("%.6g", perimeter[key, $$2] / share)
            else if (name == "ps")
                $$n = "ps=" sprintf("%.6g", perimeter[key, $$4] / share)
        }
    }
    $$0 = $$0 " pre_layout=0"
}

# wiring
/^C/ {
    if (pass == 1)
        wiring += number($$4)
    if (pass == 3)
        merged_wiring += number($$4)
    if (number($$4) == 0)
        next
}

/^\.subckt/ {
    $$2 = cell
}

pass == 3 {
    print > (cell "_merged.spice.new")
}

pass == 4 {
    print > (cell "_fingers.spice")
}

END {
    printf "%s: %d MOS fingers as %d devices, %.1f fF of wiring\n", cell, fingers, merged, wiring * 1e15
    if (merged_fingers != fingers || (merged_wiring - wiring) ^ 2 > (1e-3 * wiring) ^ 2) {
        printf "%s: the merged netlist holds %d fingers and %.1f fF\n", cell, merged_fingers, merged_wiring * 1e15
        exit 1
    }
}
endef

core-png: core-layout
	$(PYTHON_EXE) layout/plot.py build/layout/ota1.gds layout/ota1.png 1000
	$(PYTHON_EXE) layout/plot.py $(CORE_CELLS:%=build/layout/%.gds) layout/core.png 1400
