#!/usr/bin/env python3
"""Plot the five responses of a response bench run against their ideal functions."""

import argparse
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402


def load(folder, mode):
    path = Path(folder) / f"response_{mode}.txt"
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 3:
        sys.exit(f"{path}: expected frequency, real and imaginary columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def draw(responses, title, output):
    """Magnitude and phase of every mode against its ideal, with f0 and Q from the band-pass."""
    frequency, band_pass = responses["bp"]
    f0, q, _ = measure.centre_frequency(frequency, band_pass)

    figure, (magnitude, phase) = plot.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for mode, (frequency, measured) in responses.items():
        ideal = measure.ideal_response(mode, frequency, f0, q)
        line, = magnitude.semilogx(frequency, 20 * numpy.log10(numpy.abs(measured)), label=mode.upper())
        magnitude.semilogx(frequency, 20 * numpy.log10(numpy.abs(ideal)), ":", color=line.get_color())
        phase.semilogx(frequency, numpy.degrees(numpy.angle(measured)), color=line.get_color())
        phase.semilogx(frequency, numpy.degrees(numpy.angle(ideal)), ":", color=line.get_color())

    magnitude.set_ylim(-40, 5)
    magnitude.set_ylabel("|vout/vin| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(ncol=5, fontsize=8, loc="lower center")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.set_title(f"{title}\nsolid: transistors, dotted: ideal with f0 = {f0:.1f} Hz, Q = {q:.3f}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the response bench's run folder of one corner")
    parser.add_argument("--title", required=True, help="names the run that made the data")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()
    draw({mode: load(arguments.folder, mode) for mode in measure.MODES}, arguments.title, arguments.output)


if __name__ == "__main__":
    main()
