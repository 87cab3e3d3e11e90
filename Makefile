# BP phase at the centre frequency, tt, code 13: phase_f0_deg = -0.50508 from
# `signoff sim signoff/biquad.toml response --corner tt` on the circuit of commit 9c39415
OFFSET_DEG := -0.51

.PHONY: all netlists thresholds unit signoff test demo clean

all: netlists

include mk/xschem.mk

netlists: $(XSCHEM_NETLISTS)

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
