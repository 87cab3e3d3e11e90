#!/usr/bin/env python3
"""Table of the five modes and their plot, from one run of the response bench."""

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import plot_response  # noqa: E402

GAIN_KIND = {"lp": "peak", "bp": "peak", "hp": "peak", "bs": "notch", "ap": "at f0"}


def rows(responses):
    """(mode, f0, Q, gain, worst error) of each mode. The error is against the ideal
    function with f0 and Q of the band-pass, as in the response bench."""
    frequency, band_pass = responses["bp"]
    f0, q, _ = measure.centre_frequency(frequency, band_pass)
    table = []
    for mode in measure.MODES:
        frequency, measured = responses[mode]
        mode_f0, mode_q, gain = measure.mode_figures(mode, frequency, measured)
        error = measure.worst_error(measured, measure.ideal_response(mode, frequency, f0, q))
        table.append((mode, mode_f0, mode_q, gain, error))
    return table


def text(table):
    lines = ["mode   f0 (Hz)      Q    gain (V/V)          worst error"]
    for mode, f0, q, gain, error in table:
        lines.append(f"{mode.upper():<4} {f0:9.1f} {q:7.3f}    {gain:7.4f} {GAIN_KIND[mode]:<9} {error:12.4f}")
    return "\n".join(lines)


def commit():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "no commit"
    return f"commit {done.stdout.strip()}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the response bench's run folder at one corner")
    parser.add_argument("--plot", required=True, help="PNG file to write")
    arguments = parser.parse_args()

    try:
        responses = {mode: plot_response.load(arguments.folder, mode) for mode in measure.MODES}
        table = rows(responses)
    except (OSError, ValueError) as error:
        sys.exit(f"demo: {error}")
    print(text(table))

    Path(arguments.plot).parent.mkdir(parents=True, exist_ok=True)
    plot_response.draw(responses, f"response bench at tt, {commit()}, DDCC cells extracted, other blocks schematic", arguments.plot)
    print(f"plot: {arguments.plot}")


if __name__ == "__main__":
    main()
