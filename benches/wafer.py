#!/usr/bin/env python3
"""Trim bench on a wafer whose rppd lines are off their drawn width by the corner's rppd_dw."""

import dataclasses
import os
import re

import harness
import trim

OVERRIDDEN = ("rsh_rppd", "cap_carea", "rppd_dw")
WIDTH = re.compile(r"(?i)(?<![\w.])w=(\S+)")


def widened(source, target):
    """Copy of a netlist with rppd_dw added to the w of every rppd instance; returns the count."""
    lines, count = [], 0
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".param" and any(re.search(rf"(?i)\b{name}\s*=", line) for name in OVERRIDDEN):
            raise harness.BenchError(f"{source} sets {line.strip()!r} after the corner's header")
        if len(words) > 4 and words[0][0] in "xX" and words[4].lower() == "rppd":
            line, found = WIDTH.subn(lambda match: f"w={{{match.group(1).strip('{}')}+rppd_dw}}", line)
            if found != 1:
                raise harness.BenchError(f"rppd instance without one w= on its line in {source}: {line.strip()}")
            count += 1
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return count


def bench(corner):
    if not os.environ.get("SIGNOFF_RPPD_DW"):
        raise harness.BenchError("the corner sets no rppd_dw")
    netlist = corner.folder / "cells_wafer.spice"
    design = corner.folder / "biquad_wafer.spice"
    if widened(corner.netlist, netlist) + widened(harness.DESIGN, design) == 0:
        raise harness.BenchError("no rppd instance found, so the width offset would change nothing")
    return trim.bench(dataclasses.replace(corner, netlist=netlist), design)


if __name__ == "__main__":
    harness.main(bench)
