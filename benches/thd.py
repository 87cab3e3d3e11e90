#!/usr/bin/env python3
"""THD bench: band-pass at the trimmed code, 100 mV peak at 1 kHz on half supply."""

import re

import harness

SETTLE = "1m"
STOP = "11m"
MAX_STEP = "2u"
HARMONICS = 20
FOURIER = re.compile(r"Fourier analysis for v\(vout\):\s*\n\s*No\. Harmonics: (\d+), THD: (\S+) %")


def total_distortion(log):
    """THD in percent from the log of ngspice's fourier command."""
    found = FOURIER.findall(log)
    if len(found) != 1:
        raise harness.BenchError(f"the log holds {len(found)} Fourier analyses of v(vout), not one")
    harmonics, value = found[0]
    if int(harmonics) != HARMONICS:
        raise harness.BenchError(f"the Fourier analysis took {harmonics} harmonics, not {HARMONICS}")
    try:
        return float(value)
    except ValueError:
        raise harness.BenchError(f"THD {value!r} is not a number") from None


def bench(corner):
    code, _, _ = harness.trimmed_code(corner)

    # ten whole cycles after a settled start, and fourier reads the last one
    body = [f"vsignal sig mid dc 0 sin(0 100m 1k {SETTLE})", ".control", "set num_threads=1",
            f"set nfreqs={HARMONICS}", f"tran 1u {STOP} 0 {MAX_STEP}", "fourier 1k v(vout)", ".endc"]
    log = harness.run_ngspice(corner, "thd", harness.deck(f"biquad thd, bp, code {code}", corner, "bp", code, body))
    return {"thd_pct": total_distortion(log), "code": code}


if __name__ == "__main__":
    harness.main(bench)
