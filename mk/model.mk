# records on the real-number model, each checked against the transistors at one point, and written
# to doc/model_records.rst by tools/model_records.py

MODEL_CORNERS := tt slow fast
YIELD_WAFERS := 240
YIELD_SEED := 1
YIELD_BATCHES := 1 2 3 4 5 6 7 8
YIELD_CHECK_WAFER := sheet_high_wide_mim_low
RECORD_JOBS := 2

MODEL_SOURCES := $(shell cat model/biquad_rnm.f)
MODEL_THD_RUNS := $(MODEL_CORNERS:%=build/records/thd/%/model_thd.log)
MODEL_YIELD_RUNS := $(YIELD_BATCHES:%=build/records/yield/batch_%.log) build/records/yield/wafer.log

.PHONY: model-thd model-yield model-thd-runs model-yield-runs

# as in mk/runs.mk, a failed run still leaves its log and -k lets the others finish, so the
# record lists every failure, and the exit status waits until the record is written
model-thd:
	rm -rf build/records/thd
	@mkdir -p build/records/thd
	python3 tools/runs.py stamp build/records/thd "make model-thd"
	@status=0; $(MAKE) --no-print-directory -k -j $(RECORD_JOBS) model-thd-runs || status=1; \
	python3 tools/model_records.py thd-record --folder build/records/thd --corners "$(MODEL_CORNERS)" \
		--output doc/model_records.rst --plot doc/thd_amplitude.png || status=1; \
	exit $$status

model-yield:
	rm -rf build/records/yield
	@mkdir -p build/records/yield
	python3 tools/runs.py stamp build/records/yield "make model-yield"
	python3 tools/model_records.py yield-wafers --folder build/records/yield --count $(YIELD_WAFERS) \
		--seed $(YIELD_SEED) --batches "$(YIELD_BATCHES)" --check-config runs/wafer.toml \
		--check-wafer $(YIELD_CHECK_WAFER)
	@status=0; $(MAKE) --no-print-directory -k -j $(RECORD_JOBS) model-yield-runs || status=1; \
	python3 tools/model_records.py yield-record --folder build/records/yield --batches "$(YIELD_BATCHES)" \
		--output doc/model_records.rst --plot doc/trim_yield.png || status=1; \
	exit $$status

model-thd-runs: $(MODEL_THD_RUNS)

model-yield-runs: $(MODEL_YIELD_RUNS)

build/records/thd/%/model_thd.log: build/records/thd/%/model.log build/records/thd/%/thd.log \
		benches/model_thd_tb.sv $(MODEL_SOURCES)
	python3 tools/model_records.py thd-run --corner $* --folder build/records/thd/$* > $@.partial 2>&1; \
	echo "exit $$?" >> $@.partial
	@mv $@.partial $@

build/records/yield/batch_%.log: benches/model_yield_tb.sv benches/logic_tb.sv rtl/trim_calc.sv $(MODEL_SOURCES)
	python3 tools/model_records.py yield-run --folder build/records/yield/batch_$* > $@.partial 2>&1; \
	echo "exit $$?" >> $@.partial
	@mv $@.partial $@

$(foreach corner,$(MODEL_CORNERS),$(foreach bench,model thd, \
	$(eval $(call signoff_bench_rule,signoff/biquad.toml,$(bench),$(corner),build/records/thd/$(corner)))))
$(eval $(call signoff_bench_rule,runs/wafer.toml,wafer,$(YIELD_CHECK_WAFER),build/records/yield))
