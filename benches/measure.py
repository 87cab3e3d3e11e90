"""Measurements of the biquad benches that are made outside ngspice."""

import math

import numpy

MODES = ("lp", "bp", "hp", "bs", "ap")


class MeasureError(ValueError):
    """The data can't give the figure."""


def _checked(values, name, complex_values=False):
    kind = complex if complex_values else float
    try:
        array = numpy.asarray(values, dtype=kind)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty list of numbers")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _sweep(frequency, response, least=2):
    frequency = _checked(frequency, "frequency")
    response = _checked(response, "response", complex_values=True)
    if frequency.size != response.size:
        raise MeasureError(f"{frequency.size} frequencies but {response.size} response values")
    if frequency.size < least:
        raise MeasureError(f"a sweep needs at least {least} points, not {frequency.size}")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    return frequency, response


def mode_name(bits):
    """Mode of the pin code m2 m1 m0, where every code from 4 up is AP."""
    if not (isinstance(bits, int) and 0 <= bits <= 7):
        raise MeasureError(f"mode code {bits!r} is not 0 to 7")
    return MODES[min(bits, 4)]


def mode_segments(time, pins, threshold):
    """(mode, first time, last time) of each stretch of one mode, from the levels of m2, m1 and m0."""
    time = _checked(time, "time")
    levels = [_checked(pin, "mode pin") for pin in pins]
    if len(levels) != 3 or any(level.size != time.size for level in levels):
        raise MeasureError("three mode pins are needed, each sampled at every time")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time must not fall")
    codes = sum((level > threshold).astype(int) << (2 - index) for index, level in enumerate(levels))
    changes = numpy.nonzero(numpy.diff(codes))[0]
    firsts = numpy.concatenate([[0], changes + 1])
    lasts = numpy.concatenate([changes, [time.size - 1]])
    return [(mode_name(int(codes[first])), float(time[first]), float(time[last])) for first, last in zip(firsts, lasts)]


def ideal_response(mode, frequency, f0, q):
    """Transfer function of one mode, unity passband gain."""
    if mode not in MODES:
        raise MeasureError(f"unknown mode {mode!r}")
    if not (f0 > 0 and q > 0 and math.isfinite(f0) and math.isfinite(q)):
        raise MeasureError(f"f0 {f0} and q {q} must be positive")
    s = 2j * math.pi * _checked(numpy.atleast_1d(frequency), "frequency")
    w0 = 2 * math.pi * f0
    denominator = s * s + s * w0 / q + w0 * w0
    numerator = {
        "lp": w0 * w0 + 0 * s,
        "bp": s * w0 / q,
        "hp": -s * s,
        "bs": -(s * s + w0 * w0),
        "ap": -(s * s - s * w0 / q + w0 * w0),
    }[mode]
    return numerator / denominator


def _crossing(frequency, magnitude, level, first, last):
    """Log-frequency where magnitude passes level between two neighbouring points."""
    low, high = magnitude[first], magnitude[last]
    share = (math.log(level) - math.log(low)) / (math.log(high) - math.log(low))
    return math.exp(math.log(frequency[first]) + share * (math.log(frequency[last]) - math.log(frequency[first])))


def centre_frequency(frequency, response):
    """Centre frequency, Q and peak gain of a band-pass sweep.

    The centre is the geometric mean of the two points 3 dB below the peak,
    and Q is the centre over the distance between them.
    """
    frequency, response = _sweep(frequency, response, least=3)
    magnitude = numpy.abs(response)
    peak_index = int(numpy.argmax(magnitude))
    peak = float(magnitude[peak_index])
    if peak <= 0:
        raise MeasureError("the response is zero everywhere")
    level = peak / math.sqrt(2)

    below = numpy.nonzero(magnitude[:peak_index] < level)[0]
    above = numpy.nonzero(magnitude[peak_index:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("the sweep does not reach 3 dB below the peak on both sides")
    start = int(below[-1])
    stop = peak_index + int(above[0])
    lower = _crossing(frequency, magnitude, level, start, start + 1)
    upper = _crossing(frequency, magnitude, level, stop - 1, stop)

    centre = math.sqrt(lower * upper)
    return centre, centre / (upper - lower), peak


def _passes(frequency, values, level):
    """Log-frequencies where values pass level, in either direction, between neighbouring points."""
    frequency, values = numpy.asarray(frequency), numpy.asarray(values)
    before, after = values[:-1] - level, values[1:] - level
    found = []
    for index in numpy.nonzero(((before < 0) & (after >= 0)) | ((before > 0) & (after <= 0)))[0]:
        share = before[index] / (before[index] - after[index])
        span = math.log(frequency[index + 1] / frequency[index])
        found.append(float(frequency[index] * math.exp(share * span)))
    return found


def _only(found, what):
    if len(found) != 1:
        raise MeasureError(f"the sweep passes {what} {len(found)} times, not once")
    return found[0]


# phase of the ideal response well below f0, at f0, and the offset from there of
# the two points that give Q
PHASES = {"lp": (0.0, -90.0), "hp": (0.0, -90.0), "ap": (180.0, 0.0)}


def mode_figures(mode, frequency, response):
    """f0, Q and gain of one mode, each read from that mode's own sweep.

    LP and HP pass -90 deg at f0, where |H| is Q. BP and BS are read at the
    3 dB points of the peak or the notch, and AP passes 0 deg at f0 and
    +-90 deg from there at those same points. gain is the peak of LP, HP and
    BP, the depth of the BS notch and |H(f0)| of AP.
    """
    frequency, response = _sweep(frequency, response, least=3)
    magnitude = numpy.abs(response)
    if mode == "bp":
        return centre_frequency(frequency, response)
    if mode == "bs":
        points = _passes(frequency, magnitude, 1 / math.sqrt(2))
        if len(points) != 2:
            raise MeasureError(f"the notch passes 3 dB {len(points)} times, not twice")
        lower, upper = points
        centre = math.sqrt(lower * upper)
        return centre, centre / (upper - lower), float(numpy.min(magnitude))
    if mode not in PHASES:
        raise MeasureError(f"unknown mode {mode!r}")

    # unwrapped from the ideal phase well below f0
    start, at_centre = PHASES[mode]
    phase = numpy.degrees(numpy.unwrap(numpy.angle(response)))
    phase -= 360.0 * round((phase[0] - start) / 360.0)
    centre = _only(_passes(frequency, phase, at_centre), f"{at_centre:g} deg")
    at = float(numpy.interp(math.log(centre), numpy.log(frequency), magnitude))
    if mode == "ap":
        lower = _only(_passes(frequency, phase, at_centre + 90.0), f"{at_centre + 90.0:g} deg")
        upper = _only(_passes(frequency, phase, at_centre - 90.0), f"{at_centre - 90.0:g} deg")
        return centre, centre / (upper - lower), at
    return centre, at, float(numpy.max(magnitude))


def phase_at(frequency, response, at):
    """Phase in degrees at one frequency inside the sweep, interpolated on a log axis."""
    frequency, response = _sweep(frequency, response)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at} Hz lies outside the sweep")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(response)))
    return float(numpy.interp(math.log(at), numpy.log(frequency), phase))


def worst_error(measured, ideal):
    """Largest magnitude of the complex difference."""
    measured = _checked(measured, "measured response", complex_values=True)
    ideal = _checked(ideal, "ideal response", complex_values=True)
    if measured.size != ideal.size:
        raise MeasureError(f"{measured.size} measured values against {ideal.size} ideal ones")
    return float(numpy.max(numpy.abs(measured - ideal)))


def fit_tones(time, signal, frequencies, start, stop, points=1000):
    """Phasors a - jb of a cos + b sin for each tone, least squares over [start, stop).

    The samples of a transient run are not evenly spaced, so the signal is first
    interpolated onto an even grid to avoid weighting the dense parts.
    """
    time = _checked(time, "time")
    signal = _checked(signal, "signal")
    frequencies = _checked(frequencies, "tone frequencies")
    if time.size != signal.size:
        raise MeasureError(f"{time.size} times but {signal.size} samples")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time must not fall")
    if not (start < stop) or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    if numpy.any(frequencies <= 0):
        raise MeasureError("tone frequencies must be positive")
    cycles = (stop - start) * frequencies
    if numpy.any(numpy.abs(cycles - numpy.round(cycles)) > 1e-6 * numpy.maximum(cycles, 1)):
        raise MeasureError("the window must hold whole periods of every tone")

    grid = start + (stop - start) * numpy.arange(points) / points
    samples = numpy.interp(grid, time, signal)
    columns = [numpy.ones(points)]
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * grid
        columns += [numpy.cos(angle), numpy.sin(angle)]
    solution, *_ = numpy.linalg.lstsq(numpy.column_stack(columns), samples, rcond=None)
    return [complex(solution[1 + 2 * index], -solution[2 + 2 * index]) for index in range(frequencies.size)]


def fit_band_pass(frequencies, ratios, iterations=50):
    """f0 and Q of the ideal band-pass that is nearest to the measured ratios.

    A linear fit of the equation error starts a Gauss-Newton search on the
    ratios themselves, which stops after a fixed number of steps.
    """
    frequencies = _checked(frequencies, "tone frequencies")
    ratios = _checked(ratios, "tone ratios", complex_values=True)
    if frequencies.size != ratios.size or frequencies.size < 2:
        raise MeasureError("the band-pass fit needs two or more tones, each with a ratio")
    if numpy.any(frequencies <= 0):
        raise MeasureError("tone frequencies must be positive")

    # H (w0^2 - w^2) + j w (H - 1) w0/Q = 0, linear in w0^2 and w0/Q
    omega = 2 * math.pi * frequencies
    matrix = numpy.column_stack([ratios, 1j * omega * (ratios - 1)])
    target = omega * omega * ratios
    real_matrix = numpy.vstack([matrix.real, matrix.imag])
    real_target = numpy.concatenate([target.real, target.imag])
    (square, width), *_ = numpy.linalg.lstsq(real_matrix, real_target, rcond=None)
    if not (square > 0 and width > 0):
        raise MeasureError("the tone ratios are not those of a band-pass")
    f0, q = math.sqrt(square) / (2 * math.pi), math.sqrt(square) / width

    def residual(values):
        difference = ideal_response("bp", frequencies, values[0], values[1]) - ratios
        return numpy.concatenate([difference.real, difference.imag])

    guess = numpy.array([f0, q])
    for _ in range(iterations):
        base = residual(guess)
        jacobian = numpy.column_stack([(residual(guess + step) - base) / step[index]
                                       for index, step in enumerate(numpy.diag(guess * 1e-7))])
        update, *_ = numpy.linalg.lstsq(jacobian, -base, rcond=None)
        guess = guess + update
        if not numpy.all(guess > 0):
            raise MeasureError("the band-pass fit did not converge")
        if numpy.all(numpy.abs(update) <= 1e-12 * guess):
            break
    return float(guess[0]), float(guess[1])


def phase_margin(frequency, loop_gain):
    """Worst phase margin in degrees over the points where |T| falls through 1.

    The filter's own loops can put the loop phase near 180 degrees at low
    frequency, so the phase is not unwrapped from there. At a falling unity
    crossing the phase is read as a lag between 0 and 360 degrees.
    """
    frequency, loop_gain = _sweep(frequency, loop_gain)
    magnitude = numpy.abs(loop_gain)
    if numpy.any(magnitude == 0):
        raise MeasureError("the loop gain is exactly zero somewhere")
    falling = numpy.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falling.size == 0:
        raise MeasureError("the loop gain never falls through 1 in the sweep")

    margins = []
    for index in falling:
        crossing = _crossing(frequency, magnitude, 1.0, index, index + 1)
        share = math.log(crossing / frequency[index]) / math.log(frequency[index + 1] / frequency[index])
        turn = numpy.angle(loop_gain[index + 1] / loop_gain[index])
        phase = math.degrees(numpy.angle(loop_gain[index]) + share * turn)
        margin = (phase + 180.0) % 360.0
        margins.append(margin - 360.0 if margin > 180.0 else margin)
    return min(margins)
