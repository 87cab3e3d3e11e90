#!/usr/bin/env python3
"""Figures of the routed trim block from the router's reports and the corner timing runs."""

import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")
TIMING_NAMES = (
    "setup_slack_ns",
    "hold_slack_ns",
    "endpoints",
    "unconstrained_endpoints",
    "cell_count",
    "area_um2",
    "die_area_um2",
)

# a slack this large is the timer's infinity, so the endpoint was never timed
LARGEST_SLACK_NS = 1e4

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (" + NUMBER + r")$")
VIOLATION_LINE = re.compile(r"^violation type: \S.*$")
SOURCES_LINE = re.compile(r"^\tsrcs: .*$")
COMMENT_LINE = re.compile(r"^\tcomment: .*$")
BOX_LINE = re.compile(
    r"^\tbbox = \(\s*" + NUMBER + r",\s*" + NUMBER + r"\s*\) - \(\s*"
    + NUMBER + r",\s*" + NUMBER + r"\s*\) on Layer \S+$"
)
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class ReportError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{what} can't be read: {error}") from error
    except UnicodeDecodeError as error:
        raise ReportError(f"{what} is not text: {path}") from error


def count_drc_report(text):
    """Entries in the detailed router's violation report; an empty report has none."""
    count = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if VIOLATION_LINE.match(line):
            if count != boxes:
                raise ReportError(f"route report: violation above line {number} has no bbox")
            count += 1
        elif SOURCES_LINE.match(line) or COMMENT_LINE.match(line):
            if count == 0:
                raise ReportError(f"route report: line {number} comes before any violation")
        elif BOX_LINE.match(line):
            if count == 0 or boxes == count:
                raise ReportError(f"route report: bbox on line {number} belongs to no violation")
            boxes += 1
        elif line.strip():
            raise ReportError(f"route report: line {number} not understood: {line!r}")
    if count != boxes:
        raise ReportError("route report: the last violation has no bbox")
    return count


def final_route_count(text):
    """The router's own count after its last iteration."""
    counts = list(ROUTE_COUNT.finditer(text))
    if not counts:
        raise ReportError("route log: no violation count (DRT-0199)")
    last = counts[-1]
    if ROUTE_DONE not in text[last.end():]:
        raise ReportError("route log: detailed routing did not complete after its last count")
    return int(last.group(1))


def route_violations(report_text, log_text):
    listed = count_drc_report(report_text)
    counted = final_route_count(log_text)
    if listed != counted:
        raise ReportError(
            f"route report lists {listed} violations but the router counted {counted}"
        )
    return listed


def parse_figures(text, source):
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{source}: line {number} not understood: {line!r}")
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise ReportError(f"{source}: {name} is not finite")
        if name in figures:
            raise ReportError(f"{source}: {name} is given twice")
        figures[name] = value
    missing = [name for name in TIMING_NAMES if name not in figures]
    if missing:
        raise ReportError(f"{source}: missing {', '.join(missing)}")
    return figures


def check_timing(figures, source):
    if figures["endpoints"] < 1:
        raise ReportError(f"{source}: no timing endpoints")
    if figures["unconstrained_endpoints"] != 0:
        raise ReportError(
            f"{source}: {figures['unconstrained_endpoints']:.0f} unconstrained endpoint checks"
        )
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) > LARGEST_SLACK_NS:
            raise ReportError(f"{source}: {name} of {figures[name]:g} ns is no real slack")
    if figures["cell_count"] < 1 or figures["area_um2"] <= 0 or figures["die_area_um2"] <= 0:
        raise ReportError(f"{source}: the block holds no cells")


def summarize(timing, violations):
    """Lines to print, worst slack first; timing maps each corner to its figures."""
    for corner in CORNERS:
        if corner not in timing:
            raise ReportError(f"no timing at the {corner} corner")
        check_timing(timing[corner], corner)
    slow, fast = timing["slow"], timing["fast"]
    for name in ("cell_count", "area_um2", "die_area_um2"):
        if slow[name] != fast[name]:
            raise ReportError(f"{name} differs between the corners' sessions")

    slacks = {}
    for corner in CORNERS:
        slacks[f"setup_slack_{corner}_ns"] = timing[corner]["setup_slack_ns"]
        slacks[f"hold_slack_{corner}_ns"] = timing[corner]["hold_slack_ns"]

    lines = [
        f"worst_slack_ns = {min(slacks.values()):.4f}",
        f"route_violations = {violations}",
    ]
    lines += [f"{name} = {value:.4f}" for name, value in slacks.items()]
    lines += [
        f"cell_count = {slow['cell_count']:.0f}",
        f"area_um2 = {slow['area_um2']:.1f}",
        f"die_area_um2 = {slow['die_area_um2']:.1f}",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--route-log", required=True)
    for corner in CORNERS:
        parser.add_argument(f"--{corner}", required=True, help="figures of the timing run")
    args = parser.parse_args(argv)

    try:
        violations = route_violations(
            read_text(args.drc_report, "route report"),
            read_text(args.route_log, "route log"),
        )
        timing = {}
        for corner in CORNERS:
            path = getattr(args, corner)
            timing[corner] = parse_figures(read_text(path, f"{corner} timing"), f"{corner} timing")
        lines = summarize(timing, violations)
    except ReportError as error:
        print(f"read_flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
