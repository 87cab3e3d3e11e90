#!/usr/bin/env python3
"""Logic bench: trim_calc against the real-number model in Verilator, and its reset test in Icarus."""

import collections
import contextlib
import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

import tool_call

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCE = RTL / "trim_calc.sv"
MODEL_LIST = ROOT / "model" / "biquad_rnm.f"
TESTBENCH = ROOT / "benches" / "logic_tb.sv"
RESET_TESTBENCH = ROOT / "benches" / "reset_tb.sv"

LOGIC_MARKER = "logic bench finished"
RESET_MARKER = "reset test finished"
TOOL_MINUTES = 10

NUMBER = r"[-+]?(?:\d+\.?\d*(?:e[-+]?\d+)?|nan|inf)"
CHECK = re.compile(r"check (\w+): (pass|FAIL)(?: (.*))?")
WAFER = re.compile(
    rf"wafer (\d+): rsh ({NUMBER}) dw ({NUMBER}) cm ({NUMBER}) rppd_scale ({NUMBER}) body_scale ({NUMBER}) "
    rf"mim_scale ({NUMBER}) phase_deg ({NUMBER}) phase_lsb (-?\d+) code (\d+) clipped ([01]) "
    rf"f0_hz ({NUMBER}) error_pct ({NUMBER}) (pass|FAIL)")
COUNT = re.compile(r"(failures|wafers|unknown_outputs) = (\d+)")
STAGE = re.compile(r"stage (\w+): unknown (\d+) trim (\S+) busy (\S) clipped (\S)")

# what Verilator itself prints once $finish is reached
VERILATOR_REPORT = re.compile(r"- (\S+: Verilog \$finish|S i m u l a t i o n   R e p o r t: .*|Verilator: .*)")

Wafer = collections.namedtuple(
    "Wafer", "index sheet width_delta mim rppd_scale body_scale mim_scale phase_deg phase_lsb code clipped "
             "f0_hz error_pct passed")


class LogicBenchError(RuntimeError):
    pass


def wafer_of(match):
    """The Wafer of one line that WAFER matched."""
    fields = match.groups()
    return Wafer(int(fields[0]), *(float(value) for value in fields[1:8]), int(fields[8]), int(fields[9]),
                 fields[10] == "1", float(fields[11]), float(fields[12]), fields[13] == "pass")


def parse_logic(output):
    """Figures of one run of logic_tb: every line is a check, a wafer, a count or the end marker."""
    checks = []
    wafers = []
    counts = {}
    finished = False
    for line in output.splitlines():
        line = line.rstrip()
        if finished:
            if not VERILATOR_REPORT.fullmatch(line):
                raise LogicBenchError(f"line after the end of the logic bench: {line!r}")
            continue
        if not line:
            continue
        if line == LOGIC_MARKER:
            finished = True
            continue
        if match := CHECK.fullmatch(line):
            checks.append((match.group(1), match.group(2) == "pass"))
        elif match := WAFER.fullmatch(line):
            wafers.append(wafer_of(match))
        elif (match := COUNT.fullmatch(line)) and match.group(1) in ("failures", "wafers"):
            if match.group(1) in counts:
                raise LogicBenchError(f"{match.group(1)} is printed twice")
            counts[match.group(1)] = int(match.group(2))
        else:
            raise LogicBenchError(f"cannot parse the logic bench's line {line!r}")

    if not finished:
        raise LogicBenchError(f"the logic bench did not reach its end marker '{LOGIC_MARKER}'")
    for name in ("failures", "wafers"):
        if name not in counts:
            raise LogicBenchError(f"the logic bench printed no {name} count")
    if not checks:
        raise LogicBenchError("the logic bench printed no check")

    failed = sum(1 for _, passed in checks if not passed) + sum(1 for wafer in wafers if not wafer.passed)
    if failed != counts["failures"]:
        raise LogicBenchError(f"the logic bench counted {counts['failures']} failures but printed {failed}")
    indices = sorted(wafer.index for wafer in wafers)
    if indices != list(range(counts["wafers"])):
        raise LogicBenchError(f"the logic bench has {counts['wafers']} wafers but printed wafers {indices}")
    for wafer in wafers:
        if wafer.passed and not (math.isfinite(wafer.error_pct) and math.isfinite(wafer.f0_hz)):
            raise LogicBenchError(f"wafer {wafer.index} passed with no centre frequency")
    return counts["failures"], len(checks), wafers


def parse_reset(output):
    """Output bits left unknown after reset, summed over the stages of reset_tb."""
    stages = []
    total = None
    finished = False
    for line in output.splitlines():
        line = line.rstrip()
        if not line:
            continue
        if finished:
            raise LogicBenchError(f"line after the end of the reset test: {line!r}")
        if line == RESET_MARKER:
            finished = True
        elif match := STAGE.fullmatch(line):
            stages.append(int(match.group(2)))
        elif (match := COUNT.fullmatch(line)) and match.group(1) == "unknown_outputs" and total is None:
            total = int(match.group(2))
        else:
            raise LogicBenchError(f"cannot parse the reset test's line {line!r}")

    if not finished:
        raise LogicBenchError(f"the reset test did not reach its end marker '{RESET_MARKER}'")
    if total is None:
        raise LogicBenchError("the reset test printed no unknown_outputs count")
    if not stages:
        raise LogicBenchError("the reset test printed no stage")
    if sum(stages) != total:
        raise LogicBenchError(f"the reset test counted {total} unknown bits but its stages add up to {sum(stages)}")
    return total


def worst_error(wafers):
    """Signed centre frequency error of largest magnitude, over the wafers that have one."""
    errors = [wafer.error_pct for wafer in wafers if math.isfinite(wafer.error_pct)]
    return max(errors, key=abs) if errors else None


def figures(logic_output, reset_output):
    failures, checks, wafers = parse_logic(logic_output)
    unknown = parse_reset(reset_output)
    result = {
        "failures": failures,
        "unknown_outputs": unknown,
        "checks": checks,
        "wafers": len(wafers),
        "clipped_wafers": sum(1 for wafer in wafers if wafer.clipped),
        "unmeasured_wafers": sum(1 for wafer in wafers if not math.isfinite(wafer.error_pct)),
    }
    worst = worst_error(wafers)
    if worst is not None:
        result["worst_f0_error_pct"] = worst
    return result


def model_sources():
    return tool_call.model_sources(MODEL_LIST, ROOT, LogicBenchError)


def tool(name):
    return tool_call.tool(name, LogicBenchError)


def call(command, folder, what):
    return tool_call.call(command, folder, what, TOOL_MINUTES, LogicBenchError)


@contextlib.contextmanager
def work_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        folder = Path(signoff_dir).resolve() / "logic"
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        yield folder
    else:
        with tempfile.TemporaryDirectory(prefix="logic_") as name:
            yield Path(name)


def run_logic(folder, source=SOURCE):
    verilator = tool("verilator")
    build = folder / "verilator"
    call([verilator, "--binary", "--timing", "-O3", "-j", "1", "--top-module", "logic_tb", "-Mdir", str(build),
          "-o", "logic_sim", f"-I{RTL}", *map(str, model_sources()), str(source), str(TESTBENCH)],
         folder, "verilator build")
    return call([str(build / "logic_sim")], folder, "logic run")


def run_reset(folder, source=SOURCE):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = folder / "reset_tb.vvp"
    call([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-I", str(RTL), "-s", "reset_tb", "-o", str(image),
          str(RESET_TESTBENCH), str(source)], folder, "iverilog compile")
    return call([vvp, "-n", str(image)], folder, "reset run")


def main():
    try:
        with work_folder() as folder:
            reset_output = run_reset(folder)
            logic_output = run_logic(folder)
            result = figures(logic_output, reset_output)
    except LogicBenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
