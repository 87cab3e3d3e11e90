#!/usr/bin/env python3
"""Tables in doc/ of the runs kept out of CI: the corner crossings and the wafers at the process limits."""

import argparse
import datetime
import json
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")
SIGNOFF_EXIT = re.compile(r"^signoff exit (\d+)$")
NGSPICE_ERROR = re.compile(r"^error\b|fatal|failed|no such vector|not available", re.IGNORECASE)


class RunError(RuntimeError):
    pass


def git(*words):
    done = subprocess.run(["git", *words], capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def stamp(folder, command):
    untracked = git("ls-files", "--others", "--exclude-standard").split()
    record = {"command": command, "commit": git("rev-parse", "--short", "HEAD"),
              "modified": bool(git("status", "--porcelain", "--untracked-files=no")), "untracked": untracked,
              "date": datetime.date.today().isoformat(), "started": time.time()}
    (Path(folder) / "stamp.json").write_text(json.dumps(record, indent=1) + "\n")


def provenance(folder):
    path = Path(folder) / "stamp.json"
    if not path.is_file():
        raise RunError(f"no {path}: the runs were not started by their make target")
    record = json.loads(path.read_text())
    minutes = (time.time() - record["started"]) / 60
    if record["modified"]:
        run = (f"Trial run of ``{record['command']}`` on {record['date']}, on commit {record['commit']} "
               f"with uncommitted changes in the work tree")
    else:
        run = f"Run of ``{record['command']}`` on {record['date']}, on commit {record['commit']}"
    if record.get("untracked"):
        run += f" (files that git does not track were present: {', '.join(record['untracked'])})"
    return f"{run}. It took {minutes:.1f} minutes."


# figures or error line of one run

def figures_in(lines):
    figures = {}
    for line in lines:
        if match := FIGURE.match(line.strip()):
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"figure line without a number: {line.strip()}") from None
    return figures


def cell_result(folder, cell):
    log, partial = folder / f"{cell}.log", folder / f"{cell}.partial"
    if log.is_file():
        figures = figures_in(log.read_text(errors="replace").splitlines())
        return (figures, None) if figures else ({}, f"{log} holds no figure")
    if not partial.is_file():
        return {}, "no log, so the run did not start (see the make output)"
    lines = [line.strip() for line in partial.read_text(errors="replace").splitlines() if line.strip()]
    # the cell-bench rules keep ngspice's standard error apart from its output
    stderr = folder / f"{cell}.stderr"
    notes = [line.strip() for line in stderr.read_text(errors="replace").splitlines()
             if line.strip()] if stderr.is_file() else []
    if found := [line for line in lines + notes if NGSPICE_ERROR.search(line)]:
        return {}, found[0]
    if not figures_in(lines):
        return {}, "ngspice printed no figure"
    return {}, lines[-1] if lines else "empty ngspice log"


def signoff_result(log, command_logs):
    """A run passes when its bench printed figures and signoff's exit is 0, or 1 with a missed row only.

    A row with points (at = ...) runs the bench once a point, so command_logs maps each point's
    label ("" for a single run) to the command log of that run.
    """
    if not log.is_file():
        return {}, "no log, so the run did not start (see the make output)"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    match = SIGNOFF_EXIT.match(lines[-1]) if lines else None
    if not match:
        return {}, f"{log} does not end with the exit status of signoff"
    status = int(match.group(1))
    missed = any(line.startswith("row ") and ", missed" in line for line in lines)
    messages = [line for line in lines[:-1] if not line.startswith(("row ", "Not a sign-off"))]
    figures = {}
    for point, command_log in command_logs.items():
        found = figures_in(command_log.read_text(errors="replace").splitlines()) if command_log.is_file() else {}
        if not found:
            figures = {}
            break
        figures |= {f"{figure} ({point})" if point else figure: value for figure, value in found.items()}
    if figures and (status == 0 or (status == 1 and missed)):
        return figures, None
    return {}, messages[0] if messages else f"signoff exited with {status} and printed no reason"


# specification rows

def rows(path):
    with open(path, "rb") as file:
        spec = tomllib.load(file).get("spec", [])
    return {row["figure"]: row for row in spec}


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return f">= {row['min']:g}{unit}" if "min" in row else f"<= {row['max']:g}{unit}"


def meets(value, row):
    return row.get("min", value) <= value <= row.get("max", value)


def point_logs(folder, corner):
    """The command log of each run of a bench at one corner, by the point that the folder names."""
    points = sorted(path for path in folder.glob(f"{corner}*") if path.is_dir()
                    and (path.name == corner or re.match(r"_(temp|vdd)_", path.name[len(corner):]))) \
        if folder.is_dir() else []
    if [path.name for path in points] in ([], [corner]):
        return {"": folder / corner / "command.log"}
    return {path.name[len(corner):].strip("_").replace("_", " ").replace("temp ", "temp=").replace("vdd ", "vdd="):
            path / "command.log" for path in points}


def own_corners(config):
    with open(config, "rb") as file:
        return {corner["name"]: corner for corner in tomllib.load(file).get("corner", [])}


# reStructuredText

def table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *body]:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def title(text):
    return [text, "=" * len(text), ""]


def section(text):
    return [text, "-" * len(text), ""]


def number(value):
    return f"{value:.5g}"


# crossings

CROSSINGS_TEXT = """\
The sign-off corners tie slow transistors to low supply, cold and worst-case passives, and fast transistors
to high supply, heat and best-case passives. The ranges of the specification also allow the crossings below,
which are run once outside CI by ``make crossings``. At each crossing every block bench of ``benches/cells``
runs once through the cell-bench rules of ``mk/xschem.mk``, and the ``q``, ``stability``, ``response`` and
``trim`` benches of the whole filter run through ``signoff sim runs/crossings.toml`` without mismatch. Each of
them trims the filter first, from its BP phase at 27 C and 1.2 V as on the tester. The q, stability and response
benches then measure at the trimmed code and the crossing's own supply and temperature, and the trim bench at
-20, 27 and 85 C with 1.08, 1.2 and 1.32 V, with the crossing's transistors and passives.
The filter benches simulate the DDCC as extracted from its layout (capacitance only) and the other blocks
as schematics, as in ``signoff/biquad.toml``. The block benches simulate the schematics. Where a crossing leaves the passives open they are typical, because
the sign-off corners already pair each transistor corner with its own passive corner.
"""


def corner_words(corner):
    return [f"mos_{corner['process']}", f"res_{corner.get('res', 'typ')}", f"cap_{corner.get('cap', 'typ')}",
            f"{corner['vdd']:g}", f"{corner['temp']:g}"]


def crossings(arguments):
    folder = Path(arguments.folder)
    corners = own_corners(arguments.config)
    limits = rows(arguments.limits)
    failures, body = [], []

    made = dict(item.split("=", 1) for item in arguments.corner)
    for name in sorted(set(made) | set(corners)):
        if name not in corners or name not in made:
            failures.append((name, "", f"the corner is in {'mk/runs.mk' if name in made else arguments.config} only"))
        elif [f"{float(word):g}" if index > 2 else word for index, word in enumerate(made[name].split())] \
                != corner_words(corners[name]):
            failures.append((name, "", f"mk/runs.mk gives {made[name]}, {arguments.config} gives "
                                       f"{' '.join(corner_words(corners[name]))}"))

    for name in corners:
        runs = [(cell, cell_result(folder / name, cell)) for cell in arguments.cells.split()]
        runs += [(bench, signoff_result(folder / name / "biquad" / f"{bench}.log",
                                        point_logs(folder / name / "biquad" / bench / "spec" / bench, name)))
                 for bench in arguments.benches.split()]
        for bench, (figures, error) in runs:
            if error:
                failures.append((name, bench, error))
                body.append([name, bench, "", "", "", f"failed: {error}"])
            for figure, value in figures.items():
                row = limits.get(f"{bench}.{figure.split(' (')[0]}") if bench in arguments.benches.split() else None
                body.append([name, bench, figure, number(value), limit_text(row) if row else "",
                             ("met" if meets(value, row) else "missed") if row else ""])

    text = title("Corner crossings") + CROSSINGS_TEXT.splitlines() + [""]
    text += section("Crossings")
    text += table(["Crossing", "Transistors", "Resistors", "Capacitors", "vdd (V)", "Temperature (C)"],
                  [[name, *corner_words(corner)] for name, corner in corners.items()])
    text += section("Results")
    judged = [row for figure, row in limits.items() if figure.split(".")[0] in arguments.benches.split()]
    text += [provenance(folder), ""]
    text += [f"Figures with a row in the specification are judged against it ({', '.join(row['name'] for row in judged)}). "
             "The q row asks for every mismatch sample, and the crossings run the nominal circuit only. "
             "Block figures have no row and are given as they are.", ""]
    text += table(["Crossing", "Bench", "Figure", "Value", "Limit", "Status"], body)
    text += failed_section(failures)
    Path(arguments.output).write_text("\n".join(text))
    return failures


# wafers

WAFER_TEXT = """\
The filter's f0 follows the product of its rppd resistors and MIM capacitors, and the trim code moves both
resistors over +-24%. Each wafer below puts the rppd sheet resistance, the rppd line width and the MIM area
capacitance at a limit of the SG13G2 Process Specification (Rev. 1.2), section 2.8 Rppd (sheet resistance 235
to 285 Ohm per square, line width delta -24 to 36 nm about a 6 nm target) and section 2.12 MIM Capacitor
(specific area capacitance 1.35 to 1.65 fF/um2). All eight run at typical transistors, 27 C and 1.2 V, by
``make wafer-limits``. The DDCC is simulated as extracted from its layout (capacitance only) and the other
blocks as schematics, as in ``signoff/biquad.toml``.

The kit's resistor and capacitor corner libraries set the sheet resistance and the area capacitance as the
parameters rsh_rppd and cap_carea. A later .param overrides them, so each wafer is a corner of
``runs/wafer.toml`` whose parameters follow the libraries in the header. The line width can't be moved that
way, because the width delta of the rppd model (xw) is a number in a model card that the kit places inside
the rppd subcircuit. ``benches/wafer.py`` therefore adds the corner's rppd_dw to the w of every rppd instance,
in copies of the cell netlist and of the top level, and leaves the drawn lengths alone. The model already
holds the 6 nm target, so rppd_dw is -30 or +30 nm. The MIM perimeter capacitance stays typical, because the
document gives it no limits.

The bench then runs the trim bench unchanged. It reads the BP phase at 1 kHz at code 13, gets the code from
the trim_calc RTL as the harness does at every sign-off corner, and measures the BP centre frequency at that
code. The code must not be clipped at 0 or 31, and f0 must stay within the f0 limit below.
"""


def wafers(arguments):
    folder = Path(arguments.folder)
    corners = own_corners(arguments.config)
    limits = rows(arguments.config)
    failures, body = [], []

    for name in sorted(set(arguments.wafers.split()) ^ set(corners)):
        failures.append((name, "wafer", f"the wafer is in {arguments.config if name in corners else 'mk/runs.mk'} only"))

    for name, corner in corners.items():
        params = corner.get("params", {})
        settings = [number(params["rsh_rppd"]), number(params["rppd_dw"] * 1e9), number(params["cap_carea"] * 1e15)]
        figures, error = signoff_result(folder / name / "wafer.log",
                                        {"": folder / name / "wafer" / "spec" / "wafer" / name / "command.log"})
        if error:
            failures.append((name, "wafer", error))
            body.append([name, *settings, "", "", "", "", "", f"failed: {error}"])
            continue
        wanted = {"phase_deg", "code", "clipped", "f0", "f0_error_pct"}
        wanted |= {figure.split(".", 1)[1] for figure in limits if figure.startswith("wafer.")}
        if absent := sorted(wanted - set(figures)):
            error = f"the bench printed no {', '.join(absent)}"
            failures.append((name, "wafer", error))
            body.append([name, *settings, "", "", "", "", "", f"failed: {error}"])
            continue
        missed = [row["name"] for figure, row in limits.items()
                  if figure.startswith("wafer.") and not meets(figures[figure.split(".", 1)[1]], row)]
        body.append([name, *settings, number(figures["phase_deg"]), f"{figures['code']:.0f}",
                     "yes" if figures["clipped"] else "no", number(figures["f0"]), f"{figures['f0_error_pct']:+.2f}",
                     f"missed ({', '.join(missed)})" if missed else "met"])

    text = title("Wafers at the process limits") + WAFER_TEXT.splitlines() + [""]
    text += section("Results")
    text += [provenance(folder), ""]
    text += [f"Limits, from the rows of ``{arguments.config}``: "
             + ", ".join(f"{row['name']} {limit_text(row)}" for figure, row in limits.items()
                         if figure.startswith("wafer.")) + ".", ""]
    text += table(["Wafer", "Sheet (Ohm/sq)", "rppd_dw (nm)", "MIM (fF/um2)", "Phase at code 13 (deg)", "Code",
                   "Clipped", "f0 (Hz)", "f0 error (%)", "Status"], body)
    text += failed_section(failures)
    Path(arguments.output).write_text("\n".join(text))
    return failures


def failed_section(failures):
    lines = section("Failed runs")
    if not failures:
        return lines + ["Every run finished and printed its figures.", ""]
    return lines + table(["Run", "Bench", "Error"], [list(failure) for failure in failures])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    start = commands.add_parser("stamp", help="record the commit, date and start time of a run")
    start.add_argument("folder")
    start.add_argument("command")

    crossing = commands.add_parser("crossings", help="write the crossings table")
    crossing.add_argument("--config", required=True)
    crossing.add_argument("--limits", required=True)
    crossing.add_argument("--folder", required=True)
    crossing.add_argument("--cells", required=True, help="block benches, separated by spaces")
    crossing.add_argument("--benches", required=True, help="filter benches, separated by spaces")
    crossing.add_argument("--corner", action="append", default=[], help="NAME=\"mos_ss res_typ cap_typ 1.08 -20\"")
    crossing.add_argument("--output", required=True)

    wafer = commands.add_parser("wafer", help="write the wafer table")
    wafer.add_argument("--config", required=True)
    wafer.add_argument("--folder", required=True)
    wafer.add_argument("--wafers", required=True, help="wafer corners that make ran, separated by spaces")
    wafer.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.action == "stamp":
            stamp(arguments.folder, arguments.command)
            return 0
        failures = (crossings if arguments.action == "crossings" else wafers)(arguments)
    except (RunError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"runs: {error}", file=sys.stderr)
        return 1
    for run, bench, error in failures:
        print(f"runs: {' '.join(filter(None, (run, bench)))}: {error}", file=sys.stderr)
    print(f"{arguments.output}: {len(failures)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
