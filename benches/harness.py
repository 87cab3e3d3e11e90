"""Corner settings, decks, ngspice runs and the trim reading shared by the command benches."""

import cmath
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from measure import MeasureError

# signoff starts every command in the project's root
ROOT = Path.cwd()
DESIGN = ROOT / "spice" / "biquad.spice"
FIXTURE = ROOT / "benches" / "fixture.inc"
MODE_PINS = ROOT / "benches" / "mode_pins.inc"

MODE_CODES = {"lp": 0, "bp": 1, "hp": 2, "bs": 3, "ap": 4}
READ_CODE = 13
READ_TEMP = 27.0
READ_VDD = 1.2
READ_FREQUENCY = 1e3
RUN_MINUTES = 30

ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|no such command|"
    r"unable to open|undefined parameter|too (few|many) parameters|can't evaluate|could not find|"
    r"is not a valid .* line|\bmeas(ure)?\b.*failed|^\s*\w+\s*=\s*failed\s*$|"
    r"warning from checkvalid|is not available|(upper|lower) limit|ic on non-existent node",
    re.IGNORECASE)
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")


class BenchError(RuntimeError):
    """A simulation failed, or its results can't be read."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float


def corner_from_environment(environment=None):
    environment = os.environ if environment is None else environment
    names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    if missing := [name for name in names if not environment.get(name)]:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff or with those set by hand")
    try:
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {error}") from None
    files = [Path(environment[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    if absent := [str(path) for path in files if not path.is_file()]:
        raise BenchError(f"no such file: {', '.join(absent)}")
    if not FIXTURE.is_file():
        raise BenchError(f"no {FIXTURE}: run the bench from the project's root")
    folder = Path(environment["SIGNOFF_DIR"]).resolve()
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    return Corner(environment["SIGNOFF_CORNER"], files[0], files[1], folder, vdd, temp)


def deck(title, corner, mode, code, body, design=DESIGN, read_conditions=False):
    """A deck of the fixture around the biquad. read_conditions runs it at the tester's 27 C and 1.2 V."""
    if mode not in MODE_CODES:
        raise BenchError(f"unknown mode {mode!r}")
    if not (isinstance(code, int) and 0 <= code <= 31):
        raise BenchError(f"trim code {code!r} is not 0 to 31")
    lines = [title, f'.include "{corner.header}"', f'.include "{corner.netlist}"']

    # the last .temp and .param win, so these override the header
    if read_conditions:
        lines += [f".temp {READ_TEMP:g}", f".param vdd={READ_VDD:g}"]

    lines += [f'.include "{design}"', f".param code={code} mode={MODE_CODES[mode]}",
              f'.include "{FIXTURE}"', f'.include "{MODE_PINS}"', "vsupply vdd 0 {vdd}", *body, ".end", ""]
    return "\n".join(lines)


def errors(log):
    return [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]


def run_ngspice(corner, name, text, temperature=None):
    """Run one deck in the corner's folder and return its log. Every failure raises BenchError."""
    path = corner.folder / f"{name}.sp"
    log_path = corner.folder / f"{name}.log"
    path.write_text(text)
    # stderr is kept apart, because its notes can land in the middle of a printed number
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, errors="replace", timeout=RUN_MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"ngspice did not run {path}: {error}") from None
    log_path.write_text(done.stdout + "\n* standard error\n" + done.stderr)

    if found := errors(done.stdout + "\n" + done.stderr):
        raise BenchError(f"ngspice failed on {path}: {found[0]}; see {log_path}")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {path}; see {log_path}")
    temperatures = {float(value) for value in TEMPERATURE_LINE.findall(done.stdout)}
    if not temperatures:
        raise BenchError(f"{path} ran no analysis; see {log_path}")
    wanted = corner.temp if temperature is None else temperature
    if any(abs(value - wanted) > 0.01 for value in temperatures):
        raise BenchError(f"{path} ran at {sorted(temperatures)} C, not {wanted:g} C; see {log_path}")
    return done.stdout


def check_supply(log, wanted):
    """The deck printed v(vdd) at its operating point, and it is the supply that was meant."""
    found = re.findall(r"(?m)^v\(vdd\) = (\S+)$", log)
    try:
        value = float(found[-1])
    except (IndexError, ValueError):
        raise BenchError("the log does not give v(vdd) at the operating point") from None
    if abs(value - wanted) > 1e-6:
        raise BenchError(f"the supply was {value:g} V, not {wanted:g} V")


def read_table(path, columns):
    """The numbers that wrdata wrote, one row a point, checked for shape and finiteness."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path} was not written, or is empty")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is not a table of numbers: {error}") from None
    if table.shape[0] == 0 or table.shape[1] != columns:
        raise BenchError(f"{path} has {table.shape[1] if table.size else 0} columns and {table.shape[0]} rows, "
                         f"not {columns} columns")
    if not numpy.all(numpy.isfinite(table)):
        raise BenchError(f"{path} holds a value that is not finite")
    return table


def ac_response(corner, name, mode, code, sweep, read_conditions=False, signal="vsignal sig mid dc 0 ac 1",
                design=DESIGN):
    """Frequencies and v(vout)/v(vin) of one AC sweep (ngspice words, as 'dec 100 100 3k')."""
    data = corner.folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    body = [signal, ".control", "set num_threads=1", "op", "print v(vdd)", f"ac {sweep}",
            "let ratio = v(vout)/v(vin)", f"wrdata {data.name} ratio", ".endc"]
    text = deck(f"biquad {name}, {mode}, code {code}", corner, mode, code, body, design=design,
                read_conditions=read_conditions)
    log = run_ngspice(corner, name, text, READ_TEMP if read_conditions else None)
    check_supply(log, READ_VDD if read_conditions else corner.vdd)
    table = read_table(data, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_phase(corner, design=DESIGN):
    """BP phase of v(vout)/v(vin) at 1 kHz in degrees, as the tester reads it at code 13."""
    frequency, ratio = ac_response(corner, "trim_read", "bp", READ_CODE, f"lin 1 {READ_FREQUENCY:g} {READ_FREQUENCY:g}",
                                   read_conditions=True, design=design)
    if frequency.size != 1 or abs(frequency[0] - READ_FREQUENCY) > 1e-6 * READ_FREQUENCY:
        raise BenchError(f"the trim reading gave {frequency.size} points, not one at 1 kHz")
    return math.degrees(cmath.phase(complex(ratio[0])))


def trimmed_code(corner, design=DESIGN):
    """The code that the trim calculator picks for this corner's reading, the phase and the clip flag."""
    from trim_rtl import trim_code

    phase = read_phase(corner, design)
    code, clipped = trim_code(phase)
    if not (isinstance(code, int) and 0 <= code <= 31):
        raise BenchError(f"the trim calculator gave code {code!r} for {phase:.4f} deg")
    return code, phase, bool(clipped)


def print_figures(figures):
    """Print every figure as 'name = number'. Nothing is printed unless all are finite."""
    lines = []
    for name, value in figures.items():
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            raise BenchError(f"figure name {name!r} is not a plain lower-case word")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"figure {name} has no finite value ({value!r})")
        lines.append(f"{name} = {value:.8g}")
    print("\n".join(lines), flush=True)


def main(bench):
    """Run bench(corner), which returns its figures, and exit 1 on any failure."""
    script = Path(sys.argv[0]).stem
    try:
        figures = bench(corner_from_environment())
        print_figures(figures)
    except (RuntimeError, ValueError, ImportError, OSError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)
