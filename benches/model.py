#!/usr/bin/env python3
"""Model bench: the real-number model, with its parameters from this corner's block runs, against the transistors."""

import decimal
import json
import math
import re
import shutil
from pathlib import Path

import numpy

import harness
import measure
import tool_call
from harness import BenchError

ROOT = harness.ROOT
BLOCKS = ROOT / "benches" / "model" / "blocks.sp"
MODEL_LIST = ROOT / "model" / "biquad_rnm.f"
TESTBENCH = ROOT / "benches" / "model_tb.sv"
WRAPPER_NAME = "biquad_rnm_corner"

CODE = 13
LENGTH = 0.76 + 0.015484 * CODE
SECTIONS = 12
PAIR_FIRST = -0.4
PAIR_STEP = 0.025
PAIR_POINTS = 33
PAIR_GAIN_TOLERANCE = 0.05
FIT_BAND_HZ = (300.0, 3000.0)
LOW_HZ = 10.0
CHECK_HZ = 1000.0

# tones at 50 a decade from 0.4 to 2.5 times 1 kHz, so that one lands on 1 kHz
SWEEP = f"dec 50 {1e3 * 10 ** -0.4!r} {1e3 * 10 ** 0.4!r}"
AMPLITUDE = 0.02
STEP_NS = 10.0
SETTLE_MS = 3.0
FIRST_SETTLE_MS = 6.0
WINDOW_MS = 2.0
STEP_SHIFT_MAX_PCT = 0.05
TOOL_MINUTES = 10

# name of each vector that blocks.sp writes, file by file
AC_FILES = {
    "y1": ("vx", "ix", "iz", "iy", "vcc", "vza", "vo", "io", "vr", "icap", "imiller",
           "bankza0", "bankcc0", "bankza13", "bankcc13", "bankza31", "bankcc31"),
    "y2": ("vx", "ix", "iy", "vo", "io", "vr"),
    "y3": ("vx", "ix", "iy", "vo", "io"),
    "x": ("vx", "ix"),
    "z": ("iz",),
}

# every parameter that the bench measures, in the order of the typical defaults
PARAMETERS = (
    "R0", "C_BODY", "C1", "C2", "RG0", "CG_FIXED", "CG_STEP",
    "INTEGRATOR_TRACK_Y1", "INTEGRATOR_TRACK_Y2", "INTEGRATOR_TRACK_Y3", "INTEGRATOR_BANDWIDTH",
    "INTEGRATOR_RESONANCE", "INTEGRATOR_RX", "INTEGRATOR_LX", "INTEGRATOR_RP", "INTEGRATOR_OFFSET",
    "INTEGRATOR_Z_GAIN", "INTEGRATOR_C_COPY", "INTEGRATOR_C_ZA", "INTEGRATOR_G_Z", "INTEGRATOR_C_Z",
    "INTEGRATOR_COPY_ERROR", "INTEGRATOR_C_Y2", "INTEGRATOR_C_Y3", "C_MILLER",
    "OUTPUT_TRACK_Y1", "OUTPUT_TRACK_Y2", "OUTPUT_TRACK_Y3", "OUTPUT_BANDWIDTH", "OUTPUT_RESONANCE",
    "OUTPUT_OFFSET", "OUTPUT_C_Y1", "OUTPUT_C_Y3",
    "REFERENCE_BANDWIDTH", "REFERENCE_RESONANCE", "REFERENCE_RX", "VCM_OFFSET", "C_WIRE",
    "PAIR_FIRST", "PAIR_STEP", "PAIR_A", "PAIR_B",
)
OPERATING_POINT = ("integrator_offset", "integrator_line_current", "integrator_z_current", "output_offset",
                   "reference_offset")
WIRE = re.compile(r"(?im)^cw[12]\s+n[12]\s+vss\s+(\S+)\s*$")


def spice_number(text):
    """A SPICE value with its scale suffix, as in 10f or 2.2meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    scale = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
    return float(decimal.Decimal(match.group(1)).scaleb(scale.get(match.group(2), 0)))


def wire_load(design=harness.DESIGN):
    """Estimated wire capacitance on n1 and n2 in the top level, which must be equal."""
    values = [spice_number(value) for value in WIRE.findall(Path(design).read_text())]
    if len(values) != 2 or values[0] != values[1]:
        raise BenchError(f"{design} does not give one wire load for both n1 and n2 (found {values})")
    return values[0]


# reading the block runs

def read_ac(path, names):
    """Frequencies and one complex vector for each name from a wrdata file with a single scale."""
    table = harness.read_table(path, 1 + 2 * len(names))
    frequency = table[:, 0]
    if frequency.size < 2 or frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise BenchError(f"{path} does not hold a rising sweep of positive frequencies")
    vectors = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(names)}
    return frequency, vectors


def read_printed(log, names):
    """Values that the deck printed as 'name = number', the last of each."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
        if not found:
            raise BenchError(f"the block run does not print {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BenchError(f"{name} = {found[-1]} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is not finite")
    return values


def at_frequency(frequency, vector, wanted):
    """The value at one swept frequency, which must be a point of the sweep."""
    index = int(numpy.argmin(numpy.abs(numpy.log(frequency / wanted))))
    if abs(frequency[index] / wanted - 1) > 1e-6:
        raise BenchError(f"the sweep has no point at {wanted:g} Hz")
    return complex(vector[index])


def band(frequency, low=FIT_BAND_HZ[0], high=FIT_BAND_HZ[1]):
    inside = (frequency >= low) & (frequency <= high)
    if numpy.count_nonzero(inside) < 3:
        raise BenchError(f"fewer than three points between {low:g} and {high:g} Hz")
    return inside


# fits

def fit_relative(model, values, guess, iterations=60):
    """Parameters of model(parameters) that minimise the relative complex error against values, by a
    Gauss-Newton search from guess with a fixed number of steps."""
    values = numpy.asarray(values, dtype=complex)
    guess = numpy.asarray(guess, dtype=float)

    def residual(parameters):
        error = numpy.asarray(model(parameters), dtype=complex) / values - 1
        return numpy.concatenate([error.real, error.imag])

    for _ in range(iterations):
        base = residual(guess)
        steps = numpy.where(guess != 0, 1e-6 * numpy.abs(guess), 1e-12)
        jacobian = numpy.column_stack([(residual(guess + step) - base) / step[index]
                                       for index, step in enumerate(numpy.diag(steps))])
        update, *_ = numpy.linalg.lstsq(jacobian, -base, rcond=None)
        guess = guess + update
        if not numpy.all(numpy.isfinite(guess)):
            raise BenchError("a fit did not converge")
        if numpy.all(numpy.abs(update) <= 1e-10 * numpy.abs(guess)):
            break
    return guess


def ladder_admittance(frequency, resistance, capacitance, sections=SECTIONS):
    """Input admittance of the model's line into a held far end: equal sections, half a section of body at
    the driven end and a whole one at each inner node."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    section = resistance / sections
    body = capacitance / sections
    admittance = s * body + 1 / section
    for _ in range(sections - 2):
        admittance = s * body + 1 / (section + 1 / admittance)
    return s * body / 2 + 1 / (section + 1 / admittance)


def fit_line(frequency, admittance, sections=SECTIONS):
    """Resistance from the lowest frequency and body capacitance from the lead at 1 kHz."""
    frequency = numpy.asarray(frequency, dtype=float)
    admittance = numpy.asarray(admittance, dtype=complex)
    if frequency[0] > 2 * LOW_HZ:
        raise BenchError(f"the line sweep starts at {frequency[0]:g} Hz, above {2 * LOW_HZ:g} Hz")
    lead = numpy.angle(at_frequency(frequency, admittance, CHECK_HZ))
    resistance = (1 / admittance[0]).real
    if not (resistance > 0 and 0 < lead < 0.5):
        raise BenchError(f"the line reads {resistance:g} Ohm with a lead of {math.degrees(lead):g} deg")

    # the lead rises with the body, so bisect on it, then correct the resistance for the body
    for _ in range(3):
        high = 1e-15
        while numpy.angle(ladder_admittance([CHECK_HZ], resistance, high, sections)[0]) < lead:
            high *= 2
            if high > 1e-6:
                raise BenchError("no body capacitance gives the measured lead")
        low = 0.0
        for _ in range(200):
            middle = 0.5 * (low + high)
            if numpy.angle(ladder_admittance([CHECK_HZ], resistance, middle, sections)[0]) < lead:
                low = middle
            else:
                high = middle
        capacitance = 0.5 * (low + high)
        model = ladder_admittance(frequency[:1], resistance, capacitance, sections)[0]
        resistance *= (1 / admittance[0]).real / (1 / model).real
    return resistance, capacitance


def fit_pole(frequency, gain):
    """Gain and bandwidth of a / (1 + s / (2 pi B)) nearest to a lagging response."""
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    s = 2j * math.pi * frequency
    index = len(frequency) // 2
    lag = -numpy.angle(gain[index])
    if not 0 < lag < math.pi / 2:
        raise BenchError(f"the response does not lag at {frequency[index]:g} Hz")
    guess = [abs(gain[index]) / math.cos(lag), frequency[index] / math.tan(lag)]
    track, bandwidth = fit_relative(lambda p: p[0] / (1 + s / (2 * math.pi * p[1])), gain, guess)
    if not (track > 0 and bandwidth > 0):
        raise BenchError(f"the one-pole fit gives a gain of {track:g} and {bandwidth:g} Hz")
    return float(track), float(bandwidth)


def second_order(frequency, track, bandwidth, resonance):
    """a / (1 + s / (2 pi B) + (s / (2 pi F))^2), with no second term where F is zero."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    second = (s / (2 * math.pi * resonance)) ** 2 if resonance > 0 else 0
    return track / (1 + s / (2 * math.pi * bandwidth) + second)


def fit_loop(frequency, gain):
    """Gain, bandwidth B and resonance F of a / (1 + s / (2 pi B) + (s / (2 pi F))^2) nearest to a closed-loop
    response. A linear fit of 1/gain starts the search, and F is zero where the band shows no second term."""
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    s = 2j * math.pi * frequency
    omega = s.imag
    inverse = 1 / gain
    zero = numpy.zeros_like(omega)
    matrix = numpy.vstack([numpy.column_stack([numpy.ones_like(omega), zero, -omega * omega]),
                           numpy.column_stack([zero, omega, zero])])
    (alpha, beta, gamma), *_ = numpy.linalg.lstsq(matrix, numpy.concatenate([inverse.real, inverse.imag]),
                                                  rcond=None)
    if not (alpha > 0 and beta > 0):
        raise BenchError(f"the response is not a lagging closed loop (1/a {alpha:g}, {beta:g} s)")

    # first and second coefficients in us and us^2, so that the search steps are of one size
    first, second = beta / alpha / 1e-6, gamma / alpha / 1e-12
    if second > 0:
        track, first, second = fit_relative(
            lambda p: p[0] / (1 + s * p[1] * 1e-6 + (s * s) * p[2] * 1e-12), gain, [1 / alpha, first, second])
    if not second > 0:
        track, first = fit_relative(lambda p: p[0] / (1 + s * p[1] * 1e-6), gain, [1 / alpha, first])
        second = 0.0
    if not (track > 0 and first > 0):
        raise BenchError(f"the closed-loop fit gives a gain of {track:g} and a delay of {first:g} us")
    resonance = 1 / (2 * math.pi * math.sqrt(second * 1e-12)) if second > 0 else 0.0
    return float(track), float(1 / (2 * math.pi * first * 1e-6)), float(resonance)


def fit_lowpass(frequency, transfer):
    """Time constant of a one-pole low-pass."""
    _, bandwidth = fit_pole(frequency, transfer)
    return 1 / (2 * math.pi * bandwidth)


def fit_z_transfer(frequency, transfer, impedance, tau):
    """Gain and copied capacitance of Iz/Ix = g (1 + s C Zx) / (1 + s tau) at a known tau."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    impedance = numpy.asarray(impedance, dtype=complex)
    index = len(s) // 2
    guess = [abs(transfer[index]), 0.5]
    gain, copied = fit_relative(lambda p: p[0] * (1 + s * p[1] * 1e-12 * impedance) / (1 + s * tau), transfer, guess)
    if not gain > 0:
        raise BenchError(f"the z transfer fit gives a gain of {gain:g}")
    return float(gain), float(copied * 1e-12)


def source_impedance(frequency, rx, lx, rp):
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    return rx + s * lx * rp / (rp + s * lx)


def fit_output_impedance(frequency, impedance, rx):
    """LX parallel to RP in series with a known RX, nearest to a closed-loop output impedance."""
    frequency = numpy.asarray(frequency, dtype=float)
    impedance = numpy.asarray(impedance, dtype=complex)
    index = len(frequency) // 2
    omega = 2 * math.pi * frequency[index]
    excess = impedance[index].real - rx
    if not (impedance[index].imag > 0 and excess > 0):
        raise BenchError(f"the output impedance {impedance[index]:g} Ohm at {frequency[index]:g} Hz is not "
                         f"inductive above RX {rx:g} Ohm")
    guess = [impedance[index].imag / omega, impedance[index].imag ** 2 / excess / 1e6]
    lx, rp = fit_relative(lambda p: source_impedance(frequency, rx, p[0], p[1] * 1e6), impedance, guess)
    if not (lx > 0 and rp > 0):
        raise BenchError(f"the output impedance fits LX {lx:g} H parallel to RP {rp:g} MOhm")
    return float(lx), float(rp * 1e6)


def pair_shape(sweep, response):
    """x of the closed loop against one input as volts of input, zero at zero and rising with unit slope there."""
    sweep = numpy.asarray(sweep, dtype=float)
    response = numpy.asarray(response, dtype=float)
    grid = PAIR_FIRST + PAIR_STEP * numpy.arange(PAIR_POINTS)
    if sweep.shape != grid.shape or response.shape != grid.shape or numpy.any(numpy.abs(sweep - grid) > 1e-9):
        raise BenchError(f"the pair sweep is not {PAIR_POINTS} points from {PAIR_FIRST:g} V in {PAIR_STEP:g} V steps")
    middle = PAIR_POINTS // 2
    gain = (response[middle + 1] - response[middle - 1]) / (2 * PAIR_STEP)
    if not (math.isfinite(gain) and abs(gain - 1) < PAIR_GAIN_TOLERANCE):
        raise BenchError(f"x follows the input with a DC gain of {gain:g}, so the loop is not closed")
    shape = (response - response[middle]) / gain
    if not numpy.all(numpy.isfinite(shape)) or numpy.any(numpy.diff(shape) <= 0):
        raise BenchError("the transfer does not rise over the whole sweep")
    return shape, float(gain)


def even_part(shape, volts):
    """Even part of a table at +-volts, which the closed loop should keep small."""
    grid = PAIR_FIRST + PAIR_STEP * numpy.arange(PAIR_POINTS)
    return 0.5 * float(numpy.interp(volts, grid, shape) + numpy.interp(-volts, grid, shape))


def capacitance(frequency, current, wanted=CHECK_HZ):
    return at_frequency(frequency, current, wanted).imag / (2 * math.pi * wanted)


# from the block runs to the model's parameters

def extract(ac, printed, rg_step, pair_a, pair_b, wire):
    """Every model parameter, and the figures that check them, from the block runs of one corner."""
    frequency = ac["y1"][0]
    for name, (other, _) in ac.items():
        if other.shape != frequency.shape or numpy.any(numpy.abs(other / frequency - 1) > 1e-9):
            raise BenchError(f"the {name} run has other frequencies than the first")
    y1, y2, y3, x, z = (ac[name][1] for name in ("y1", "y2", "y3", "x", "z"))
    inside = band(frequency)
    parameters = {}

    # passives
    c_unit = capacitance(frequency, -y1["icap"])
    c_miller = capacitance(frequency, -y1["imiller"])
    line = y1["ix"] / y1["vx"]
    r13, c13 = fit_line(frequency, line)
    rg13 = rg_step[0] / rg_step[1]
    if not rg13 > 0:
        raise BenchError(f"Rg reads {rg13:g} Ohm")
    body_per_ohm = c13 / r13
    bank = {}
    for code in (0, 13, 31):
        total = capacitance(frequency, y1[f"bankza{code}"] + y1[f"bankcc{code}"])
        rg = rg13 / LENGTH * (0.76 + 0.015484 * code)
        bank[code] = total - body_per_ohm * rg
    parameters |= {"R0": r13 / LENGTH, "C_BODY": c13 / LENGTH, "C1": c_unit, "C2": c_unit,
                   "RG0": rg13 / LENGTH, "CG_FIXED": bank[0], "CG_STEP": (bank[31] - bank[0]) / 31}

    # integrator role: output impedance, z transfer, tracking and bandwidth behind the output impedance
    impedance = x["vx"] / (1 - x["ix"])
    rx = float(impedance[0].real)
    for _ in range(3):
        lx, rp = fit_output_impedance(frequency[inside], impedance[inside], rx)
        rx = float((impedance[0] - source_impedance(frequency[:1], 0.0, lx, rp)[0]).real)
    source = source_impedance(frequency, rx, lx, rp)
    tau_z = fit_lowpass(frequency[inside], (y1["vza"] / y1["vcc"])[inside])
    z_transfer = y1["iz"] / y1["ix"]
    z_gain, c_copy = fit_z_transfer(frequency[inside], z_transfer[inside], (y1["vx"] / y1["ix"])[inside], tau_z)
    tracks, loops = [], []
    for run, sign in ((y1, 1), (y2, -1), (y3, 1)):
        behind = run["vx"] + source * run["ix"]
        track, bandwidth, resonance = fit_loop(frequency[inside], sign * behind[inside])
        tracks.append(track)
        loops.append((bandwidth, resonance))
    cg13 = parameters["CG_FIXED"] + CODE * parameters["CG_STEP"]
    z_admittance = -z["iz"]
    parameters |= {
        "INTEGRATOR_TRACK_Y1": tracks[0], "INTEGRATOR_TRACK_Y2": tracks[1], "INTEGRATOR_TRACK_Y3": tracks[2],
        "INTEGRATOR_BANDWIDTH": loops[0][0], "INTEGRATOR_RESONANCE": loops[0][1],
        "INTEGRATOR_RX": rx, "INTEGRATOR_LX": lx, "INTEGRATOR_RP": rp,
        "INTEGRATOR_OFFSET": printed["integrator_offset"] * (1 + rx / r13),
        "INTEGRATOR_Z_GAIN": z_gain, "INTEGRATOR_C_COPY": c_copy - c_miller,
        "INTEGRATOR_C_ZA": tau_z / rg13 - cg13,
        "INTEGRATOR_G_Z": float(z_admittance[0].real), "INTEGRATOR_C_Z": capacitance(frequency, z_admittance),
        "INTEGRATOR_COPY_ERROR": printed["integrator_z_current"] - z_gain * printed["integrator_line_current"],
        "INTEGRATOR_C_Y2": capacitance(frequency, -y2["iy"]), "INTEGRATOR_C_Y3": capacitance(frequency, -y3["iy"]),
        "C_MILLER": c_miller,
    }

    # output and reference roles
    tracks, output_loops = [], []
    for run, sign in ((y1, 1), (y2, -1), (y3, 1)):
        track, bandwidth, resonance = fit_loop(frequency[inside], sign * run["vo"][inside])
        tracks.append(track)
        output_loops.append((bandwidth, resonance))

    # vtap lowers tapin, so the reference follows it inverted
    _, reference_bandwidth, reference_resonance = fit_loop(frequency[inside], -y1["vr"][inside])
    parameters |= {
        "OUTPUT_TRACK_Y1": tracks[0], "OUTPUT_TRACK_Y2": tracks[1], "OUTPUT_TRACK_Y3": tracks[2],
        "OUTPUT_BANDWIDTH": output_loops[0][0], "OUTPUT_RESONANCE": output_loops[0][1],
        "OUTPUT_OFFSET": printed["output_offset"],
        "OUTPUT_C_Y1": capacitance(frequency, -y1["io"]), "OUTPUT_C_Y3": capacitance(frequency, -y3["io"]),
        "REFERENCE_BANDWIDTH": reference_bandwidth, "REFERENCE_RESONANCE": reference_resonance,
        "REFERENCE_RX": float(y2["vr"][0].real), "VCM_OFFSET": printed["reference_offset"], "C_WIRE": wire,
    }

    shape_a, gain_a = pair_shape(*pair_a)
    shape_b, gain_b = pair_shape(*pair_b)
    parameters |= {"PAIR_FIRST": PAIR_FIRST, "PAIR_STEP": PAIR_STEP, "PAIR_A": [float(value) for value in shape_a],
                   "PAIR_B": [float(value) for value in shape_b]}

    # the integrator as the model has it, against Iz/Vy1 of the block at 1 kHz
    s = 2j * math.pi * CHECK_HZ
    admittance = ladder_admittance([CHECK_HZ], r13, c13)[0]
    drive = second_order([CHECK_HZ], parameters["INTEGRATOR_TRACK_Y1"], *loops[0])[0]
    vx = drive / (1 + source_impedance([CHECK_HZ], rx, lx, rp)[0] * admittance)
    model_integrator = z_gain * (admittance * vx + s * c_copy * vx) / (1 + s * tau_z)
    block_integrator = at_frequency(frequency, y1["iz"], CHECK_HZ)
    z_check = at_frequency(frequency, z_transfer, CHECK_HZ)
    checks = {
        "integrator_phase_deg": math.degrees(numpy.angle(block_integrator)),
        "integrator_phase_error_deg": math.degrees(numpy.angle(model_integrator / block_integrator)),
        "integrator_gain_error_pct": 100 * (abs(model_integrator) / abs(block_integrator) - 1),
        "z_phase_deg": math.degrees(numpy.angle(z_check)),
        "tau_z_us": tau_z / 1e-6,
        "c_copy_ff": c_copy / 1e-15,
        "line_lead_deg": math.degrees(numpy.angle(at_frequency(frequency, line, CHECK_HZ))),
        "integrator_bandwidth_y2_khz": loops[1][0] / 1e3,
        "integrator_bandwidth_y3_khz": loops[2][0] / 1e3,
        "output_bandwidth_y2_khz": output_loops[1][0] / 1e3,
        "output_bandwidth_y3_khz": output_loops[2][0] / 1e3,
        "pair_a_gain": gain_a,
        "pair_b_gain": gain_b,
        "pair_a_even_100mv_uv": even_part(shape_a, 0.1) / 1e-6,
        "pair_b_even_100mv_uv": even_part(shape_b, 0.1) / 1e-6,
        "cg13_pf": bank[13] / 1e-12,
        "cg13_law_error_pct": 100 * (cg13 / bank[13] - 1),
    }
    for name, value in parameters.items():
        values = value if isinstance(value, list) else [value]
        if not all(isinstance(item, float) and math.isfinite(item) for item in values):
            raise BenchError(f"model parameter {name} is not a finite number ({value!r})")
    return parameters, checks


def run_blocks(corner):
    """Run blocks.sp at the corner and return the model's parameters and their checks."""
    if not BLOCKS.is_file():
        raise BenchError(f"no block deck {BLOCKS}")
    body = BLOCKS.read_text()
    text = "\n".join([f"model block runs, {corner.name}", f'.include "{corner.header}"',
                      f'.include "{corner.netlist}"', body, ".end", ""])
    outputs = [f"model_ac_{name}.txt" for name in AC_FILES] + ["model_rg.txt", "model_pair_a.txt", "model_pair_b.txt"]
    for name in outputs:
        (corner.folder / name).unlink(missing_ok=True)
    log = harness.run_ngspice(corner, "model_blocks", text)
    harness.check_supply(log, corner.vdd)
    return read_blocks(corner.folder, log)


def read_blocks(folder, log):
    """The model's parameters and their checks from the files and log of one block run."""
    printed = read_printed(log, OPERATING_POINT)
    ac = {name: read_ac(folder / f"model_ac_{name}.txt", names) for name, names in AC_FILES.items()}
    rg = harness.read_table(folder / "model_rg.txt", 2)
    if rg.shape[0] != 2:
        raise BenchError("the Rg run does not hold two points")
    rg_step = (float(rg[1, 0] - rg[0, 0]), float(rg[1, 1] - rg[0, 1]))
    pairs = []
    for name in ("a", "b"):
        table = harness.read_table(folder / f"model_pair_{name}.txt", 2)
        pairs.append((table[:, 0], table[:, 1]))
    return extract(ac, printed, rg_step, pairs[0], pairs[1], wire_load())


# the model in Verilator

def sv_real(value):
    return f"{value + 0.0:.12e}"


def sv_value(key, value):
    """A parameter's value as SystemVerilog: a real, or an assignment pattern for a pair table."""
    if key in ("PAIR_A", "PAIR_B"):
        if not isinstance(value, (list, tuple)) or len(value) != PAIR_POINTS:
            raise BenchError(f"{key} must hold {PAIR_POINTS} values")
        items = [sv_real(checked_number(key, item)) for item in value]
        return "'{" + ", ".join(items) + "}"
    return sv_real(checked_number(key, value))


def checked_number(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{key} = {value!r} is not a finite number")
    return float(value)


def checked_parameters(parameters):
    """The parameters in the model's order, every one present and none unknown."""
    if not isinstance(parameters, dict):
        raise BenchError("the model parameters are not a table of names")
    if missing := [key for key in PARAMETERS if key not in parameters]:
        raise BenchError(f"model parameters missing: {', '.join(missing)}")
    if unknown := sorted(set(parameters) - set(PARAMETERS)):
        raise BenchError(f"unknown model parameters: {', '.join(unknown)}")
    return [(key, sv_value(key, parameters[key])) for key in PARAMETERS]


def wrapper(parameters, name=WRAPPER_NAME):
    """A module of the model's own ports that sets every parameter of biquad_rnm."""
    settings = [f"      .{key}({text})" for key, text in checked_parameters(parameters)]
    return "\n".join([
        "`timescale 1ns / 1ps",
        "",
        f"module {name} #(",
        "    parameter real STEP_NS = 10.0",
        ") (",
        "    input  real        vdd,",
        "    input  real        vss,",
        "    input  real        ibias,",
        "    input  real        vin,",
        "    output real        vout,",
        "    output real        vcm,",
        "    input  logic [2:0] mode,",
        "    input  logic [4:0] trim",
        ");",
        "",
        "  biquad_rnm #(",
        ",\n".join(settings + ["      .STEP_NS(STEP_NS)"]),
        "  ) core (.*);",
        "",
        "endmodule",
        "",
    ])


def model_sources():
    return tool_call.model_sources(MODEL_LIST, ROOT, BenchError)


def call(command, folder, what):
    return tool_call.call(command, folder, what, TOOL_MINUTES, BenchError)


def parse_tones(output, frequencies):
    """Frequencies and complex ratios that model_tb printed, one 'tone' line for each frequency asked for."""
    if re.search(r"(?m)^(%Error|error:|%Fatal)", output):
        raise BenchError(f"the model run reported an error: {output.strip().splitlines()[-1]}")
    rows = []
    for line in output.splitlines():
        if line.startswith("tone"):
            fields = line.split()
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise BenchError(f"cannot read the model's line {line!r}") from None
            if len(values) != 4 or not all(math.isfinite(value) for value in values):
                raise BenchError(f"cannot read the model's line {line!r}")
            rows.append(values)
    if "done" not in output.split():
        raise BenchError("the model run did not finish")
    if len(rows) != len(frequencies):
        raise BenchError(f"the model gave {len(rows)} tones, not {len(frequencies)}")
    table = numpy.array(rows)
    if numpy.any(numpy.abs(table[:, 0] / numpy.asarray(frequencies) - 1) > 1e-9):
        raise BenchError("the model's tones are not at the frequencies asked for")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def run_model(corner, parameters, frequencies, step_ns=STEP_NS):
    """Build the model with these parameters in Verilator and run model_tb in BP at code 13 at these tones."""
    verilator = tool_call.tool("verilator", BenchError)
    folder = corner.folder / f"model_step_{step_ns:g}ns"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / f"{WRAPPER_NAME}.sv").write_text(wrapper(parameters))
    (folder / "tones.txt").write_text("".join(f"{float(frequency)!r}\n" for frequency in frequencies))
    command = [verilator, "--binary", "--timing", "-O3", "-j", "1", "--top-module", "model_tb",
               f"+define+MODEL_TOP={WRAPPER_NAME}", f"-GSTEP_NS={step_ns!r}", "-Mdir", "build", "-o", "model_sim",
               *map(str, model_sources()), f"{WRAPPER_NAME}.sv", str(TESTBENCH)]
    call(command, folder, "verilator build")
    output = call([str(folder / "build" / "model_sim"), "+tones=tones.txt", f"+vdd={corner.vdd!r}",
                   f"+amplitude={AMPLITUDE!r}", f"+settle_ms={SETTLE_MS!r}", f"+first_settle_ms={FIRST_SETTLE_MS!r}",
                   f"+window_ms={WINDOW_MS!r}", "+mode=1", f"+trim={CODE}"], folder, "model run")
    return parse_tones(output, frequencies)


def bench(corner):
    parameters, checks = run_blocks(corner)
    (corner.folder / "model_parameters.json").write_text(json.dumps(
        {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "parameters": parameters,
         "checks": checks}, indent=2) + "\n")

    # transistors first, so that the model runs at exactly their frequencies
    frequency, transistors = harness.ac_response(corner, "model_bp", "bp", CODE, SWEEP)
    f0_transistors, q_transistors, peak_transistors = measure.centre_frequency(frequency, transistors)

    tone_frequency, model = run_model(corner, parameters, frequency)
    f0_model, q_model, peak_model = measure.centre_frequency(tone_frequency, model)
    _, half_step = run_model(corner, parameters, frequency, STEP_NS / 2)
    f0_half, _, peak_half = measure.centre_frequency(tone_frequency, half_step)

    shifts = (100 * (f0_half / f0_model - 1), 100 * (peak_half / peak_model - 1))
    if max(abs(shift) for shift in shifts) > STEP_SHIFT_MAX_PCT:
        raise BenchError(f"halving the model's step moves f0 by {shifts[0]:.4f}% and the peak by {shifts[1]:.4f}%, "
                         f"more than {STEP_SHIFT_MAX_PCT}%")

    phase_model = measure.phase_at(tone_frequency, model, CHECK_HZ)
    phase_transistors = measure.phase_at(frequency, transistors, CHECK_HZ)
    figures = {
        "f0_error_pct": 100 * (f0_model / f0_transistors - 1),
        "gain_error_pct": 100 * (peak_model / peak_transistors - 1),
        "phase_error_deg": phase_model - phase_transistors,
        "f0_model_hz": f0_model, "f0_transistors_hz": f0_transistors,
        "peak_model": peak_model, "peak_transistors": peak_transistors,
        "q_model": q_model, "q_transistors": q_transistors,
        "phase_model_deg": phase_model, "phase_transistors_deg": phase_transistors,
        "step_f0_shift_pct": shifts[0], "step_gain_shift_pct": shifts[1],
    }
    return figures | checks


if __name__ == "__main__":
    harness.main(bench)
