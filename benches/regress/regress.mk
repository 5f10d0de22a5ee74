# ------------------------------------------------------------------------------
# regress.mk   whole-modulator runs that once stopped on a clock edge
# ------------------------------------------------------------------------------

# The including Makefile reads this file ahead of its own first rule, so its
# default goal is saved here and put back at the end.
regress_saved_goal := $(.DEFAULT_GOAL)

# Step limits of the whole-modulator decks in each mode
REGRESS_FAST_TMAX  ?= 2n
REGRESS_QUIET_TMAX ?= 2n

REGRESS_NAMES := $(basename $(notdir $(wildcard benches/regress/*.sp)))
REGRESS_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
REGRESS_OSDI  := mosvar psp103 psp103_nqs r3_cmc

regress_tmax = $(if $(filter fast_%,$(1)),$(REGRESS_FAST_TMAX),$(REGRESS_QUIET_TMAX))
REGRESS_RUNS := $(foreach name,$(REGRESS_NAMES),build/regress/$(name)/$(call regress_tmax,$(name))/result)

.PHONY: regress

# ==============================================================================
# Runs
# ==============================================================================

# Each run prints one line: ran through, stopped (and where), or unfinished.
regress: $(REGRESS_RUNS)
	@cat $^

# Every leaf netlist is wrapped as a subcircuit on the pins of its commented
# .subckt line, as the sign-off tool does.
build/regress/cells.spice: $(REGRESS_CELLS:%=build/netlist/%.spice)
	@mkdir -p $(@D)
	@for file in $^; do \
	    awk '/^\*\*\.subckt /{sub(/^\*\*/, ""); print; pins = 1; next} \
	         pins && /^\*\+/{sub(/^\*/, ""); print; next} {pins = 0}' $$file; \
	    echo ".include ../netlist/$$(basename $$file)"; \
	    echo ".ends"; \
	done > $@.new && mv $@.new $@

# One run of deck $(1) with step limit $(2)
define regress_run
build/regress/$(1)/$(2)/result: benches/regress/$(1).sp benches/regress/tt.spice \
                                benches/regress/sources.spice build/regress/cells.spice
	@test -n "$$(PDK_ROOT)" || { echo "regress: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $$(@D)
	@printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set numdgt=10' \
	    $$(foreach model,$$(REGRESS_OSDI),'osdi $$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$$(model).osdi') \
	    > $$(@D)/.spiceinit
	@cd $$(@D) && ngspice -b -D tmax=$(2) $$(CURDIR)/$$< > log 2>&1; true
	@awk -v name=$(1) -v tmax=$(2) ' \
	    /^regress:/ {last = $$$$2; stop = $$$$3} \
	    /[Tt]imestep too small/ {small = 1; if (match($$$$0, /time = [-+0-9.eE]+/)) at = substr($$$$0, RSTART + 7, RLENGTH - 7)} \
	    END { \
	        if (small) printf "%-20s %4s step: stopped at %.4g us, time step too small\n", name, tmax, at * 1e6; \
	        else if (stop != "" && last >= 0.999 * stop) printf "%-20s %4s step: ran through to %.4g us\n", name, tmax, stop * 1e6; \
	        else printf "%-20s %4s step: unfinished, see %s\n", name, tmax, FILENAME; \
	    }' $$(@D)/log > $$@
endef

$(foreach name,$(REGRESS_NAMES),$(eval $(call regress_run,$(name),$(call regress_tmax,$(name)))))

.DEFAULT_GOAL := $(regress_saved_goal)
