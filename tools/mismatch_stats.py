#!/usr/bin/env python3
"""Mean and sigma of every figure that a block deck printed, over its mismatch samples."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.MULTILINE)


class StatsError(ValueError):
    """The logs can't give the statistics."""


def figures(text):
    """Every 'name = number' line of one log. A name printed twice keeps its last value."""
    found = {}
    for name, value in FIGURE.findall("\n".join(line.strip() for line in text.splitlines())):
        try:
            number = float(value)
        except ValueError:
            raise StatsError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise StatsError(f"{name} = {value} is not finite")
        found[name] = number
    return found


def statistics(samples):
    """(name, mean, sigma, least, most) of each figure; every sample must give the same names."""
    if len(samples) < 2:
        raise StatsError(f"{len(samples)} samples give no sigma")
    names = list(samples[0])
    if not names:
        raise StatsError("the first sample printed no figure")
    for index, sample in enumerate(samples):
        if set(sample) != set(names):
            raise StatsError(f"sample {index + 1} printed {sorted(sample)}, not {sorted(names)}")
    table = []
    for name in names:
        values = [sample[name] for sample in samples]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        table.append((name, mean, sigma, min(values), max(values)))
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", type=Path)
    parser.add_argument("--samples", type=int, required=True, help="how many logs there must be")
    parser.add_argument("--title", required=True)
    arguments = parser.parse_args()
    try:
        if len(arguments.logs) != arguments.samples:
            raise StatsError(f"{len(arguments.logs)} logs, not {arguments.samples}")
        samples = [figures(path.read_text(errors="replace")) for path in arguments.logs]
        table = statistics(samples)
    except (OSError, StatsError) as error:
        sys.exit(f"mismatch_stats: {error}")
    print(arguments.title)
    print(f"{'figure':<16}{'mean':>12}{'sigma':>12}{'min':>12}{'max':>12}")
    for name, mean, sigma, least, most in table:
        print(f"{name:<16}{mean:12.5g}{sigma:12.4g}{least:12.5g}{most:12.5g}")


if __name__ == "__main__":
    main()
