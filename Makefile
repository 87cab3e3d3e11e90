CELLS := ddcc trim_res amux2 mode_decoder bias vcm_divider lag_bank

# BP phase at the centre frequency, tt, code 13: phase_f0_deg = -0.50508 from
# `signoff sim signoff/biquad.toml response --corner tt` of 2026-12-24
OFFSET_DEG := -0.51

.PHONY: all netlists thresholds unit signoff test demo clean

all: netlists

include mk/xschem.mk

netlists: $(CELLS:%=build/xschem/%.spice)

thresholds:
	python3 tools/trim_thresholds.py --offset-deg $(OFFSET_DEG) --output rtl/trim_thresholds.svh

unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

signoff: netlists
	signoff run signoff/biquad.toml

test: unit signoff

demo: netlists
	signoff sim signoff/biquad.toml response --corner tt

clean:
	rm -rf build
