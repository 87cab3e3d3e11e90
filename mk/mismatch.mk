# block figures of the DDCC flavours over fixed-seed mismatch samples at tt,
# the schematic view, each sample in its own ngspice run. standard error is
# kept apart, because its notes can land in the middle of a printed number.

MISMATCH_SAMPLES := 30
MISMATCH_DECKS := $(sort $(basename $(notdir $(wildcard benches/mismatch/*.sp))))
MISMATCH_RUNS := $(foreach deck,$(MISMATCH_DECKS),$(foreach seed,$(shell seq 1 $(MISMATCH_SAMPLES)),build/mismatch/$(deck)/seed$(seed).log))

.PHONY: ddcc-mismatch
.SECONDARY: build/mismatch/.spiceinit

ddcc-mismatch: $(MISMATCH_RUNS)
	@for deck in $(MISMATCH_DECKS); do \
		python3 tools/mismatch_stats.py --samples $(MISMATCH_SAMPLES) --title "$$deck, tt, $(MISMATCH_SAMPLES) samples" \
			build/mismatch/$$deck/seed*.log || exit 1; done

build/mismatch/%.log: build/mismatch/.spiceinit build/cells/cells.spice
	@mkdir -p $(@D)
	@seed=$$(basename $* | sed 's/^seed//'); deck=$$(basename $(@D)); \
	{ echo "* $$deck under mismatch, seed $$seed"; \
	  echo ".lib $(KIT_ROOT)/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch"; \
	  echo ".lib $(KIT_ROOT)/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch"; \
	  echo ".lib $(KIT_ROOT)/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch"; \
	  echo ".include $(KIT_ROOT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; \
	  echo ".param vdd=1.2"; \
	  echo ".temp 27"; \
	  echo ".options seed=$$seed reltol=1e-4 method=gear"; \
	  echo ".include $(abspath build/cells/cells.spice)"; \
	  echo ".include $(abspath benches/mismatch)/$$deck.sp"; \
	  echo ".end"; } > $(@:.log=.sp)
	cd $(@D) && SPICE_USERINIT_DIR=$(abspath build/mismatch) ngspice -b $(notdir $(@:.log=.sp)) > $(notdir $(@:.log=.partial)) 2> $(notdir $(@:.log=.stderr)) \
		|| { tail -n 20 $(notdir $(@:.log=.partial)) $(notdir $(@:.log=.stderr)) >&2; exit 1; }
	@if grep -Eiq '^error\b|fatal|measure.*failed|no such vector|not available' $(@:.log=.partial) $(@:.log=.stderr); then \
		grep -Ei '^error\b|fatal|failed|no such vector|not available' $(@:.log=.partial) $(@:.log=.stderr) >&2; exit 1; fi
	@mv $(@:.log=.partial) $@
