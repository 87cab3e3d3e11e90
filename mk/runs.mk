# runs kept out of CI, each recorded in doc/ by tools/runs.py

CROSSING_CORNERS := ss_cold ff_hot_low ss_bcs_cold ss_bcs_hot ff_wcs_hot ff_wcs_cold
CROSSING_BENCHES := q stability response trim
WAFERS := $(foreach sheet,low high,$(foreach width,narrow wide,$(foreach mim,low high,sheet_$(sheet)_$(width)_mim_$(mim))))

# these must match the corners of runs/crossings.toml, which tools/runs.py checks
corner_ss_cold := mos_ss res_typ cap_typ 1.08 -20
corner_ff_hot_low := mos_ff res_typ cap_typ 1.08 85
corner_ss_bcs_cold := mos_ss res_bcs cap_bcs 1.08 -20
corner_ss_bcs_hot := mos_ss res_bcs cap_bcs 1.08 85
corner_ff_wcs_hot := mos_ff res_wcs cap_wcs 1.32 85
corner_ff_wcs_cold := mos_ff res_wcs cap_wcs 1.32 -20

CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(CELL_BENCHES:%=build/crossings/$(corner)/%.log) \
	$(CROSSING_BENCHES:%=build/crossings/$(corner)/biquad/%.log))
WAFER_RUNS := $(WAFERS:%=build/wafer/%/wafer.log)

.PHONY: crossings wafer-limits crossing-runs wafer-runs
.SECONDARY: $(CROSSING_CORNERS:%=build/crossings/%/.spiceinit)

# a failed run still leaves its log, and -k lets the others finish, so the table
# lists every failure. the exit status waits until the table is written.
crossings:
	rm -rf build/crossings
	@mkdir -p build/crossings
	python3 tools/runs.py stamp build/crossings "make crossings"
	@status=0; $(MAKE) --no-print-directory -k crossing-runs || status=1; \
	python3 tools/runs.py crossings --config runs/crossings.toml --limits signoff/biquad.limits.toml \
		--folder build/crossings --cells "$(CELL_BENCHES)" --benches "$(CROSSING_BENCHES)" \
		$(foreach corner,$(CROSSING_CORNERS),--corner $(corner)="$(corner_$(corner))") \
		--output doc/crossings.rst || status=1; \
	exit $$status

wafer-limits:
	rm -rf build/wafer
	@mkdir -p build/wafer
	python3 tools/runs.py stamp build/wafer "make wafer-limits"
	@status=0; $(MAKE) --no-print-directory -k wafer-runs || status=1; \
	python3 tools/runs.py wafer --config runs/wafer.toml --folder build/wafer --wafers "$(WAFERS)" \
		--output doc/wafer_limits.rst || status=1; \
	exit $$status

crossing-runs: $(CROSSING_RUNS)

wafer-runs: $(WAFER_RUNS)

# signoff exits 1 on a missed row as well as on a failed run, so its output and
# exit status are kept in the log and tools/runs.py tells the two apart
# $(1) configuration, $(2) bench, $(3) corner, $(4) folder
define signoff_bench_rule
$(4)/$(2).log: $(1) $$(XSCHEM_NETLISTS) $$(LAYOUTS)
	@mkdir -p $$(@D)
	signoff sim $(1) $(2) --corner $(3) --samples 0 -j 1 --out $(4)/$(2) > $$@.partial 2>&1; \
	echo "signoff exit $$$$?" >> $$@.partial
	@mv $$@.partial $$@
endef

$(foreach corner,$(CROSSING_CORNERS),$(eval $(call cell_bench_rule,$(corner),build/crossings)))
$(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES), \
	$(eval $(call signoff_bench_rule,runs/crossings.toml,$(bench),$(corner),build/crossings/$(corner)/biquad))))
$(foreach wafer,$(WAFERS),$(eval $(call signoff_bench_rule,runs/wafer.toml,wafer,$(wafer),build/wafer/$(wafer))))
