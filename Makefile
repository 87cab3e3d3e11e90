# BP phase at the centre frequency, tt, code 13: phase_f0_deg = -0.54518 from
# `signoff sim signoff/biquad.toml response --corner tt` at commit 98a6b72, both DDCC cells extracted
OFFSET_DEG := -0.55

.PHONY: all netlists layout layout-rules floating-nets thresholds model-defaults unit signoff test demo clean

all: netlists layout

include mk/xschem.mk
include mk/layout.mk
include mk/runs.mk
include mk/model.mk
include mk/mismatch.mk

netlists: $(XSCHEM_NETLISTS)

thresholds:
	python3 tools/trim_thresholds.py --offset-deg $(OFFSET_DEG) --output rtl/trim_thresholds.svh

# the model's typical parameters, from the block runs of the model bench at tt
model-defaults: netlists layout
	rm -rf build/model-defaults
	signoff sim signoff/biquad.toml model --corner tt --samples 0 -j 1 --out build/model-defaults
	python3 tools/model_defaults.py build/model-defaults/spec/model/tt/model_parameters.json

unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

signoff: netlists layout
	signoff run signoff/ddcc.toml
	signoff run signoff/ddcc_out.toml
	signoff run signoff/biquad.toml

test: unit layout-rules floating-nets signoff

# the five modes at tt, trimmed, against their ideal functions
demo: netlists layout
	signoff sim signoff/biquad.toml response --corner tt --out build/demo
	python3 tools/demo.py build/demo/spec/response/tt --plot build/demo/response_tt.png

clean:
	rm -rf build
