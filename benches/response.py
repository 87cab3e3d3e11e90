#!/usr/bin/env python3
"""Response bench: the five modes at the trimmed code against their ideal transfer functions."""

import harness
import measure

SWEEP = "dec 100 100 3k"


def bench(corner):
    code, phase, clipped = harness.trimmed_code(corner)
    responses = {mode: harness.ac_response(corner, f"response_{mode}", mode, code, SWEEP) for mode in measure.MODES}

    # f0 and q from the band-pass, then every mode against the ideal
    frequency, band_pass = responses["bp"]
    f0, q, _ = measure.centre_frequency(frequency, band_pass)

    # the trim thresholds take their offset from this figure at tt
    phase_f0 = measure.phase_at(frequency, band_pass, f0)
    errors = {}
    for mode, (frequency, measured) in responses.items():
        errors[mode] = measure.worst_error(measured, measure.ideal_response(mode, frequency, f0, q))

    figures = {f"error_{mode}": error for mode, error in errors.items()}
    figures |= {"max_error": max(errors.values()), "f0": f0, "q": q, "code": code, "phase_deg": phase,
                "clipped": int(clipped), "phase_f0_deg": phase_f0}
    return figures


if __name__ == "__main__":
    harness.main(bench)
