#!/usr/bin/env python3
"""Trim bench: centre frequency at the row's temperature and supply after the trim at 27 C and 1.2 V."""

import harness
import measure

SWEEP = "dec 200 100 10k"
TARGET_HZ = 1e3


def bench(corner, design=harness.DESIGN):
    code, phase, clipped = harness.trimmed_code(corner, design)
    frequency, band_pass = harness.ac_response(corner, "trim_bp", "bp", code, SWEEP, design=design)
    f0, q, _ = measure.centre_frequency(frequency, band_pass)
    return {"f0_error_pct": 100 * (f0 / TARGET_HZ - 1), "code": code, "phase_deg": phase, "clipped": int(clipped),
            "f0": f0, "q": q}


if __name__ == "__main__":
    harness.main(bench)
