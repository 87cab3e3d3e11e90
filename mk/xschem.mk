# every leaf cell is an xschem schematic; a regular one is typed out by a script beside it
XSCHEM_CELLS := $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := build/xschem/home
KIT_ROOT = $(PDK_ROOT)/ihp-sg13g2

CELL_BENCHES := $(sort $(basename $(notdir $(wildcard benches/cells/*.sp))))
CELL_CORNERS := tt ss ff
CELL_RUNS := $(foreach corner,$(CELL_CORNERS),$(CELL_BENCHES:%=build/cells/$(corner)/%.log))

corner_tt := mos_tt res_typ cap_typ 1.2 27
corner_ss := mos_ss res_wcs cap_wcs 1.08 -20
corner_ff := mos_ff res_bcs cap_bcs 1.32 85

.PHONY: xschem cell-benches
.SECONDARY: $(CELL_CORNERS:%=build/cells/%/.spiceinit)

xschem: $(XSCHEM_NETLISTS)

# regular cells are typed out by a script of the same name
xschem/%.sch: xschem/%.py xschem/drawing.py
	python3 $<

# xschem exits 0 with a missing symbol and can exit 1 without a netlist when
# $HOME/.xschem is absent, so it gets its own home and the netlist is checked.
# It exits non-zero on an ERC warning too (a net on a single pin gives 10).
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(XSCHEM_HOME)/.xschem
	rm -f $@
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschem/xschemrc \
		--tcl 'set undo_type memory' -o $(abspath build/xschem) -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@ >&2; rm -f $@; exit 1; fi
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@ has no .subckt line for $*" >&2; rm -f $@; exit 1; }

# block benches take the netlists with their .subckt and .ends lines restored
build/cells/cells.spice build/crossings/cells.spice: $(XSCHEM_NETLISTS)
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@

build/%/.spiceinit:
	@mkdir -p $(@D)
	@{ echo "set num_threads=1"; echo "set ng_nomodcheck"; echo "set norefvalue"; \
	   for file in $(KIT_ROOT)/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$file"; done; } > $@

cell-benches: $(CELL_RUNS)
	@grep -H '^[a-z0-9_]* = ' $(CELL_RUNS)

# $(1) is the corner, $(2) the folder of its runs. standard error is kept apart,
# because its notes can land in the middle of a printed figure and rename it
define cell_bench_rule
$(2)/$(1)/%.log: benches/cells/%.sp $(2)/cells.spice $(2)/$(1)/.spiceinit
	@{ echo "* $$* at $(1)"; \
	   echo ".lib $(KIT_ROOT)/libs.tech/ngspice/models/cornerMOSlv.lib $(word 1,$(corner_$(1)))"; \
	   echo ".lib $(KIT_ROOT)/libs.tech/ngspice/models/cornerRES.lib $(word 2,$(corner_$(1)))"; \
	   echo ".lib $(KIT_ROOT)/libs.tech/ngspice/models/cornerCAP.lib $(word 3,$(corner_$(1)))"; \
	   echo ".include $(KIT_ROOT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; \
	   echo ".param vdd=$(word 4,$(corner_$(1)))"; \
	   echo ".temp $(word 5,$(corner_$(1)))"; \
	   echo ".options reltol=1e-4 method=gear"; \
	   echo ".include $(abspath $(2)/cells.spice)"; \
	   echo ".include $$(abspath $$<)"; \
	   echo ".end"; } > $(2)/$(1)/$$*.sp
	cd $(2)/$(1) && ngspice -b $$*.sp > $$*.partial 2> $$*.stderr || { tail -n 20 $$*.partial $$*.stderr >&2; exit 1; }
	@if grep -Eiq '^error\b|fatal|measure.*failed|no such vector|not available' $$(@:.log=.partial) $$(@:.log=.stderr); then \
		grep -Ei '^error\b|fatal|failed|no such vector|not available' $$(@:.log=.partial) $$(@:.log=.stderr) >&2; exit 1; fi
	@grep -q '^[a-z0-9_]* = ' $$(@:.log=.partial) || { echo "$$* prints no figure at $(1)" >&2; exit 1; }
	@mv $$(@:.log=.partial) $$@
endef

$(foreach corner,$(CELL_CORNERS),$(eval $(call cell_bench_rule,$(corner),build/cells)))
