#!/usr/bin/env python3
"""Tone errors of the transient bench, from the waveforms that its deck wrote."""

import math
import os
import sys
from pathlib import Path

import numpy

import harness
import measure

TONES = (500.0, 1500.0)
COMMON_PERIOD = 2e-3
SETTLE = 3.5e-3
DATA = "transient.txt"


def tone_ratios(time, vin, vout, start, stop):
    """Complex v(vout)/v(vin) of each tone over whole common periods after the settling time."""
    first = start + SETTLE
    periods = math.floor((stop - first) / COMMON_PERIOD + 1e-9)
    if periods < 1:
        raise measure.MeasureError(f"the mode from {start * 1e3:.3f} ms to {stop * 1e3:.3f} ms is too short to settle and fit")
    last = first + periods * COMMON_PERIOD
    inputs = measure.fit_tones(time, vin, TONES, first, last)
    outputs = measure.fit_tones(time, vout, TONES, first, last)
    return numpy.array(outputs) / numpy.array(inputs)


def figures(table, vdd):
    """Per-mode errors, the worst, and f0 and q fitted from the BP tones."""
    time, vin, vout = table[:, 0], table[:, 1], table[:, 3]
    segments = measure.mode_segments(time, [table[:, 5], table[:, 7], table[:, 9]], vdd / 2)
    modes = [mode for mode, _, _ in segments]
    if sorted(modes) != sorted(measure.MODES):
        raise measure.MeasureError(f"the run went through the modes {' '.join(modes)}, not each of the five once")

    ratios = {mode: tone_ratios(time, vin, vout, start, stop) for mode, start, stop in segments}
    f0, q = measure.fit_band_pass(TONES, ratios["bp"])
    errors = {mode: measure.worst_error(ratio, measure.ideal_response(mode, TONES, f0, q)) for mode, ratio in ratios.items()}
    result = {f"error_{mode}": errors[mode] for mode in measure.MODES}
    return result | {"max_error": max(errors.values()), "f0": f0, "q": q}


def main():
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    try:
        if not folder or not vdd:
            raise measure.MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        path = Path(folder) / DATA
        if not path.is_file():
            raise measure.MeasureError(f"{path} was not written")
        table = numpy.loadtxt(path, ndmin=2)
        if table.shape[1] != 10 or table.shape[0] < 2:
            raise measure.MeasureError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, not 10 columns")
        for column in (2, 4, 6, 8):
            if not numpy.array_equal(table[:, 0], table[:, column]):
                raise measure.MeasureError(f"{path} holds vectors of different times")
        harness.print_figures(figures(table, float(vdd)))
    except (ValueError, OSError, RuntimeError) as error:
        print(f"transient_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
