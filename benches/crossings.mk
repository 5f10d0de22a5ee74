# ------------------------------------------------------------------------------
# crossings.mk   block benches at the crossed corners
# ------------------------------------------------------------------------------
CROSSINGS := signoff/crossings.toml

.PHONY: crossings

# The run takes CPU-hours and stays outside CI. The table is printed
# whatever the verdict, and the verdict is the exit status.
crossings: netlist
	signoff run $(CROSSINGS) -j 2; status=$$?; \
	cat build/signoff/crossings/spec/table.md; exit $$status
