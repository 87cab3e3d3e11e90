#!/usr/bin/env python3
"""Trim code of the trim calculator RTL for a BP phase reading, run in Icarus."""

import argparse
import collections
import contextlib
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "trim_calc.sv"
DRIVER = ROOT / "benches" / "trim_rtl_tb.sv"

LSB_DEG = 1.0 / 16.0
PHASE_MIN = -2048
PHASE_MAX = 2047
CODE_MAX = 31
TOOL_TIMEOUT_S = 120

RECORD = re.compile(r"record trim=(\d+) clipped=([01]) busy=([01]) cycles=(\d+)")
Record = collections.namedtuple("Record", "trim clipped busy cycles")


class TrimRtlError(RuntimeError):
    pass


def quantise(phase_deg):
    value = float(phase_deg)
    if not math.isfinite(value):
        raise TrimRtlError(f"phase is not a finite number: {phase_deg}")
    return max(PHASE_MIN, min(PHASE_MAX, math.floor(value / LSB_DEG + 0.5)))


@contextlib.contextmanager
def work_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        folder = Path(signoff_dir) / "trim_rtl"
        folder.mkdir(parents=True, exist_ok=True)
        yield folder
    else:
        with tempfile.TemporaryDirectory(prefix="trim_rtl_") as name:
            yield Path(name)


def call(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TOOL_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise TrimRtlError(f"{what} did not finish in {TOOL_TIMEOUT_S} s") from error
    if result.returncode != 0:
        raise TrimRtlError(f"{what} failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout


def parse(output, count):
    records = []
    finished = False
    for line in output.splitlines():
        line = line.strip()
        if line.startswith("error:"):
            raise TrimRtlError(f"simulation reported {line}")
        if line == "done":
            finished = True
        elif line.startswith("record"):
            match = RECORD.fullmatch(line)
            if not match:
                raise TrimRtlError(f"cannot parse simulation output: {line}")
            records.append(Record(*(int(group) for group in match.groups())))
    if not finished or len(records) != count:
        raise TrimRtlError(f"simulation gave {len(records)} of {count} records:\n{output}")
    return records


def run(operations, source=SOURCE):
    """Apply (operation, value) pairs in one simulation and return one Record for each.

    Operations are reset, start (value: phase in LSB), load (value: code) and read.
    """
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp:
        raise TrimRtlError("iverilog and vvp must be on PATH to run the trim RTL")

    source = Path(source)
    with work_folder() as folder:
        script = folder / "operations.txt"
        image = folder / "trim_rtl.vvp"
        script.write_text("".join(f"{name} {int(value)}\n" for name, value in operations))

        call([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl"),
              "-s", "trim_rtl_tb", "-o", str(image), str(DRIVER), str(source)],
             "iverilog compile")
        output = call([vvp, "-n", str(image), f"+operations={script}"], "vvp")

    return parse(output, len(operations))


def trim_code(phase_deg, source=SOURCE):
    """Code and clip flag that trim_calc writes after reset and one start with this phase."""
    records = run([("reset", 0), ("start", quantise(phase_deg))], source)
    return records[-1].trim, bool(records[-1].clipped)


def load_code(code, source=SOURCE):
    """Trim register after reset and one load of this code."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_MAX:
        raise TrimRtlError(f"code must be an integer from 0 to {CODE_MAX}: {code!r}")
    return run([("reset", 0), ("load", code)], source)[-1].trim


def phase_argument(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim code of the trim calculator RTL for a BP phase.")
    parser.add_argument("phase_deg", type=phase_argument, help="BP phase at 1 kHz and code 13, in degrees")
    arguments = parser.parse_args(argv)

    try:
        code, clipped = trim_code(arguments.phase_deg)
    except TrimRtlError as error:
        print(f"trim_rtl: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"clipped = {int(clipped)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
