#!/usr/bin/env python3
"""Plot the input and output of a transient bench run through its mode changes."""

import argparse
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="transient.txt of a transient bench run")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--zoom", type=float, nargs=2, default=(14.0, 18.0), metavar=("FROM", "TO"),
                        help="window of the lower panel, in ms")
    parser.add_argument("--title", required=True, help="names the run that made the data")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()

    table = numpy.loadtxt(arguments.data, ndmin=2)
    if table.shape[1] != 10:
        sys.exit(f"{arguments.data}: {table.shape[1]} columns, not the 10 that the transient deck writes")
    time, vin, vout = table[:, 0], table[:, 1], table[:, 3]
    segments = measure.mode_segments(time, [table[:, 5], table[:, 7], table[:, 9]], arguments.vdd / 2)

    figure, (whole, zoom) = plot.subplots(2, 1, figsize=(7.2, 5.0))
    middle = arguments.vdd / 2
    for axis in (whole, zoom):
        axis.plot(time * 1e3, (vin - middle) * 1e3, color="tab:gray", linewidth=0.6, label="vin")
        axis.plot(time * 1e3, (vout - middle) * 1e3, color="tab:blue", linewidth=0.8, label="vout")
        for mode, start, stop in segments:
            axis.axvline(start * 1e3, color="black", linewidth=0.5)
        axis.set_ylim(-150, 145)
        axis.set_ylabel("about vdd/2 (mV)")
        axis.grid(True, alpha=0.3)
    zoom.set_xlim(*arguments.zoom)
    for axis in (whole, zoom):
        low, high = axis.get_xlim()
        for mode, start, stop in segments:
            first, last = max(start * 1e3, low), min(stop * 1e3, high)
            if last > first:
                axis.text((first + last) / 2, 125, mode.upper(), ha="center", fontsize=8)
    zoom.set_xlabel("time (ms)")
    whole.set_title(arguments.title, fontsize=9)
    whole.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)


if __name__ == "__main__":
    main()
