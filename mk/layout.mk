LAYOUT_CELLS := ddcc ddcc_out
LAYOUTS := $(LAYOUT_CELLS:%=build/layout/%.gds)
MAGIC_RC = $(KIT_ROOT)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: $(LAYOUTS)

# Every DDCC cell is drawn by layout/ddcc.tcl from the sizes in its own netlist.
# magic exits 0 after a Tcl error in batch mode, so the GDS is checked
build/layout/%.gds: layout/ddcc.tcl build/xschem/%.spice
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(@D)
	rm -f $@
	CELL=$* magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > $(@D)/$*.log 2>&1 || { tail -20 $(@D)/$*.log >&2; exit 1; }
	@test -s $@ || { echo "magic wrote no $@, see $(@D)/$*.log" >&2; tail -20 $(@D)/$*.log >&2; exit 1; }

# own checks of LU.b and the wide-line spacing rules on every drawn cell
layout-rules: $(LAYOUTS)
	@status=0; for cell in $(LAYOUT_CELLS); do \
		$(PYTHON_EXE) tools/layout_rules.py build/layout/$$cell.gds $$cell || status=1; done; exit $$status

# nets of each extracted cell that are joined to nothing but capacitors
floating-nets: $(LAYOUTS) $(XSCHEM_NETLISTS)
	@status=0; for cell in $(LAYOUT_CELLS); do \
		signoff extract signoff/$$cell.toml $$cell || status=1; \
		$(PYTHON_EXE) tools/floating_nets.py build/extracted/$$cell.spice --gds build/layout/$$cell.gds \
			--cell $$cell || status=1; done; exit $$status
