#!/usr/bin/env python3
"""Plot the trimmed centre frequency of a signoff run against temperature."""

import argparse
import csv
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

POINT = re.compile(r"(\w+) temp=(-?[\d.]+) vdd=([\d.]+)$")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--title", required=True, help="names the run that made the data")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()

    series = {}
    with open(arguments.values, newline="") as file:
        for row in csv.DictReader(file):
            if row["row"] != "f0_trimmed":
                continue
            match = POINT.match(row["where"])
            if not match:
                sys.exit(f"unreadable point: {row['where']}")
            corner, temp, vdd = match[1], float(match[2]), float(match[3])
            series.setdefault((corner, vdd), []).append((temp, float(row["value"])))
    if not series:
        sys.exit("no f0_trimmed rows in the file")

    figure, axis = plot.subplots(figsize=(6.4, 3.6))
    styles = {1.08: ":", 1.2: "-", 1.32: "--"}
    colours = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
    for (corner, vdd), points in sorted(series.items()):
        points.sort()
        axis.plot([t for t, _ in points], [e for _, e in points], styles.get(vdd, "-"), marker="o",
                  color=colours.get(corner), label=f"{corner} {vdd:g} V")
    for limit in (-3, 3):
        axis.axhline(limit, color="red", linewidth=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("f0 error after trim (%)")
    axis.set_title(arguments.title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(ncol=3, fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)


if __name__ == "__main__":
    main()
