#!/usr/bin/env python3
"""THD bench: one mode at the trimmed code, a sine on half supply.

With no arguments it runs band-pass at 100 mV peak and 1 kHz. Otherwise it takes
the mode, the frequency in Hz and the peak amplitude in V, as plain numbers
(python3 benches/thd.py lp 856 0.15).
"""

import re
import sys

import harness

SETTLE = 1e-3
CYCLES = 10
MAX_STEP = "2u"
HARMONICS = 20
DEFAULTS = ("bp", 1e3, 0.1)
FREQUENCY_RANGE = (10.0, 1e5)
AMPLITUDE_RANGE = (1e-3, 0.5)
FOURIER = re.compile(r"Fourier analysis for v\(vout\):\s*\n\s*No\. Harmonics: (\d+), THD: (\S+) %")


def plain_number(text, what, limits):
    try:
        value = float(text)
    except ValueError:
        raise harness.BenchError(f"{what} {text!r} is not a number") from None
    # a NaN fails both comparisons, and an infinity lies outside the range
    if not limits[0] <= value <= limits[1]:
        raise harness.BenchError(f"{what} {text!r} lies outside {limits[0]:g} to {limits[1]:g}")
    return value


def parse_arguments(arguments):
    """Mode, frequency in Hz and peak amplitude in V from the command line."""
    if not arguments:
        return DEFAULTS
    if len(arguments) != 3:
        raise harness.BenchError(f"expected mode, frequency and amplitude, got {len(arguments)} arguments")
    mode, frequency, amplitude = arguments
    if mode not in harness.MODE_CODES:
        raise harness.BenchError(f"unknown mode {mode!r}")
    return (mode, plain_number(frequency, "frequency", FREQUENCY_RANGE),
            plain_number(amplitude, "amplitude", AMPLITUDE_RANGE))


def stop_time(frequency):
    """End of the run: whole cycles after the settled start, so fourier reads one whole period."""
    return SETTLE + CYCLES / frequency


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


def body(frequency, amplitude):
    return [f"vsignal sig mid dc 0 sin(0 {amplitude!r} {frequency!r} {SETTLE!r})", ".control",
            "set num_threads=1", f"set nfreqs={HARMONICS}", f"tran 1u {stop_time(frequency)!r} 0 {MAX_STEP}",
            f"fourier {frequency!r} v(vout)", ".endc"]


def bench(corner, mode, frequency, amplitude):
    code, _, _ = harness.trimmed_code(corner)
    title = f"biquad thd, {mode}, {frequency:g} Hz, {amplitude:g} V peak, code {code}"
    log = harness.run_ngspice(corner, f"thd_{mode}", harness.deck(title, corner, mode, code,
                                                                 body(frequency, amplitude)))
    return {"thd_pct": total_distortion(log), "code": code}


if __name__ == "__main__":
    harness.main(lambda corner: bench(corner, *parse_arguments(sys.argv[1:])))
