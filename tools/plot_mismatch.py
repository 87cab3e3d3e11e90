#!/usr/bin/env python3
"""Plot Q and LP offset over the mismatch samples of a signoff run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

ORDER = ["tt", "slow", "fast"]
SAMPLE = re.compile(r"(\w+)_sample_(\d+)$")


def figure_of(path, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"))
    if len(found) != 1:
        sys.exit(f"{path}: {len(found)} lines give {name}, not one")
    return float(found[0])


def samples(folder, log, name):
    values = {}
    for path in sorted(Path(folder).glob(f"*_sample_*/{log}")):
        match = SAMPLE.match(path.parent.name)
        if not match:
            sys.exit(f"unexpected run folder {path.parent}")
        values.setdefault(match[1], []).append((int(match[2]), figure_of(path, name)))
    if not values:
        sys.exit(f"no samples of {name} under {folder}")
    return {corner: [value for _, value in sorted(points)] for corner, points in values.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a signoff run (build/signoff/biquad/spec)")
    parser.add_argument("--title", required=True, help="names the run that made the data")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()

    spec = Path(arguments.spec)
    quality = samples(spec / "q", "command.log", "q")
    offset = samples(spec / "offset", "run.log", "lp_offset_mv")

    figure, (left, right) = plot.subplots(1, 2, figsize=(7.2, 3.2))
    corners = sorted(quality, key=lambda name: ORDER.index(name) if name in ORDER else len(ORDER))
    for position, corner in enumerate(corners):
        left.plot([position] * len(quality[corner]), quality[corner], "o", alpha=0.5)
    left.set_xticks(range(len(corners)), corners)
    left.set_xlim(-0.5, len(corners) - 0.5)
    left.set_ylabel("Q (limits 0.9 and 1.1)")

    for corner, values in offset.items():
        right.hist(values, bins=12, alpha=0.7, label=f"{corner}, {len(values)} samples")
    for limit in (-15, 15):
        right.axvline(limit, color="red", linewidth=0.8)
    right.set_xlabel("LP output offset (mV)")
    right.legend(fontsize=7)

    for axis in (left, right):
        axis.grid(True, alpha=0.3)
    figure.suptitle(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)


if __name__ == "__main__":
    main()
