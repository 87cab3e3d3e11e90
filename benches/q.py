#!/usr/bin/env python3
"""Q bench: band-pass Q, peak gain and centre frequency at the trimmed code."""

import harness
import measure

SWEEP = "dec 200 100 10k"


def bench(corner):
    code, _, _ = harness.trimmed_code(corner)
    frequency, band_pass = harness.ac_response(corner, "q_bp", "bp", code, SWEEP)
    f0, q, peak = measure.centre_frequency(frequency, band_pass)
    return {"q": q, "peak_gain": peak, "f0": f0, "code": code}


if __name__ == "__main__":
    harness.main(bench)
