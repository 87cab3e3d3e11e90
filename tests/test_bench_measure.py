import math
import sys
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def band_pass_sweep(f0, q, gain=1.0, per_decade=200, start=100.0, stop=10e3):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    frequency = start * 10 ** (numpy.arange(count) / per_decade)
    return frequency, gain * measure.ideal_response("bp", frequency, f0, q)


class IdealResponse(unittest.TestCase):
    def test_values_at_centre(self):
        expected = {"lp": -1j, "bp": 1, "hp": -1j, "bs": 0, "ap": 1}
        for mode, value in expected.items():
            with self.subTest(mode=mode):
                self.assertAlmostEqual(complex(measure.ideal_response(mode, [1e3], 1e3, 1.0)[0]), value, places=12)

    def test_signs_far_from_centre(self):
        low, high = 1e-3, 1e9
        expected = {"lp": (1, 0), "bp": (0, 0), "hp": (0, -1), "bs": (-1, -1), "ap": (-1, -1)}
        for mode, (at_low, at_high) in expected.items():
            with self.subTest(mode=mode):
                values = measure.ideal_response(mode, [low, high], 1e3, 1.0)
                self.assertAlmostEqual(complex(values[0]), at_low, places=5)
                self.assertAlmostEqual(complex(values[1]), at_high, places=5)

    def test_q_sets_centre_gain_of_low_pass(self):
        self.assertAlmostEqual(abs(measure.ideal_response("lp", [1e3], 1e3, 2.0)[0]), 2.0, places=12)

    def test_rejects_bad_input(self):
        with self.assertRaises(MeasureError):
            measure.ideal_response("notch", [1e3], 1e3, 1.0)
        with self.assertRaises(MeasureError):
            measure.ideal_response("bp", [1e3], -1e3, 1.0)
        with self.assertRaises(MeasureError):
            measure.ideal_response("bp", [float("nan")], 1e3, 1.0)


class CentreFrequency(unittest.TestCase):
    def test_known_band_pass(self):
        frequency, response = band_pass_sweep(1030.0, 0.95)
        f0, q, peak = measure.centre_frequency(frequency, response)
        self.assertAlmostEqual(f0 / 1030.0, 1, delta=5e-4)
        self.assertAlmostEqual(q / 0.95, 1, delta=2e-3)
        self.assertAlmostEqual(peak, 1.0, delta=1e-3)

    def test_gain_changes_peak_alone(self):
        frequency, response = band_pass_sweep(980.0, 1.1, gain=0.5)
        f0, q, peak = measure.centre_frequency(frequency, response)
        self.assertAlmostEqual(f0 / 980.0, 1, delta=5e-4)
        self.assertAlmostEqual(q / 1.1, 1, delta=2e-3)
        self.assertAlmostEqual(peak, 0.5, delta=1e-3)

    def test_q_of_two_is_not_read_as_one(self):
        frequency, response = band_pass_sweep(1e3, 2.0)
        self.assertAlmostEqual(measure.centre_frequency(frequency, response)[1], 2.0, delta=0.01)

    def test_sweep_too_narrow(self):
        frequency, response = band_pass_sweep(1e3, 1.0, start=800.0, stop=3e3)
        with self.assertRaises(MeasureError):
            measure.centre_frequency(frequency, response)

    def test_garbled_input(self):
        frequency, response = band_pass_sweep(1e3, 1.0)
        broken = response.copy()
        broken[10] = numpy.nan
        for arguments in ((frequency, broken), (frequency[:-1], response), (frequency[::-1], response),
                          ([], []), ("text", response)):
            with self.assertRaises(MeasureError):
                measure.centre_frequency(*arguments)


class WorstError(unittest.TestCase):
    def test_picks_largest_in_either_order(self):
        ideal = numpy.zeros(3)
        self.assertAlmostEqual(measure.worst_error([0.01, -0.3j, 0.2], ideal), 0.3)
        self.assertAlmostEqual(measure.worst_error([0.2, -0.3j, 0.01][::-1], ideal), 0.3)

    def test_complex_difference_not_magnitude(self):
        self.assertAlmostEqual(measure.worst_error([-1.0], [1.0]), 2.0)

    def test_rejects_bad_input(self):
        with self.assertRaises(MeasureError):
            measure.worst_error([1, 2], [1])
        with self.assertRaises(MeasureError):
            measure.worst_error([numpy.inf], [1])


class FitTones(unittest.TestCase):
    def setUp(self):
        generator = numpy.random.default_rng(7)
        self.time = numpy.sort(numpy.concatenate([[0.0, 6e-3], generator.uniform(0, 6e-3, 4000)]))
        self.signal = (0.6 + 0.05 * numpy.cos(2 * math.pi * 500 * self.time + 0.3)
                       + 0.02 * numpy.sin(2 * math.pi * 1500 * self.time))

    def test_known_phasors(self):
        low, high = measure.fit_tones(self.time, self.signal, [500, 1500], 1e-3, 5e-3)
        self.assertAlmostEqual(abs(low - 0.05 * numpy.exp(0.3j)), 0, delta=2e-5)
        self.assertAlmostEqual(abs(high - (-0.02j)), 0, delta=2e-5)

    def test_window_must_hold_whole_periods(self):
        with self.assertRaises(MeasureError):
            measure.fit_tones(self.time, self.signal, [500, 1500], 1e-3, 4.5e-3)

    def test_window_inside_run(self):
        with self.assertRaises(MeasureError):
            measure.fit_tones(self.time, self.signal, [500, 1500], 4e-3, 8e-3)

    def test_garbled_input(self):
        broken = self.signal.copy()
        broken[5] = numpy.nan
        with self.assertRaises(MeasureError):
            measure.fit_tones(self.time, broken, [500, 1500], 1e-3, 5e-3)
        with self.assertRaises(MeasureError):
            measure.fit_tones(self.time[:-1], self.signal, [500, 1500], 1e-3, 5e-3)
        with self.assertRaises(MeasureError):
            measure.fit_tones(self.time[::-1], self.signal, [500, 1500], 1e-3, 5e-3)


class FitBandPass(unittest.TestCase):
    def test_recovers_f0_and_q(self):
        tones = [500.0, 1500.0]
        f0, q = measure.fit_band_pass(tones, measure.ideal_response("bp", tones, 1040.0, 0.93))
        self.assertAlmostEqual(f0, 1040.0, delta=1e-3)
        self.assertAlmostEqual(q, 0.93, delta=1e-6)

    def test_close_for_a_small_gain_error(self):
        tones = [500.0, 1500.0]
        f0, q = measure.fit_band_pass(tones, 0.98 * measure.ideal_response("bp", tones, 1e3, 1.0))
        self.assertAlmostEqual(f0 / 1e3, 1, delta=0.01)
        self.assertAlmostEqual(q, 1.0, delta=0.05)

    def test_rejects_bad_input(self):
        with self.assertRaises(MeasureError):
            measure.fit_band_pass([500.0], [0.5])
        with self.assertRaises(MeasureError):
            measure.fit_band_pass([500.0, 1500.0], [0.5, numpy.nan])
        with self.assertRaises(MeasureError):
            measure.fit_band_pass([500.0, 1500.0], [-1.0, -1.0])


def integrator(frequency, unity, lag_deg):
    """Loop gain falling as 1/f through 1 at unity, with a fixed phase."""
    return (unity / frequency) * numpy.exp(-1j * math.radians(lag_deg))


class PhaseMargin(unittest.TestCase):
    def setUp(self):
        self.frequency = 10 ** (numpy.arange(0, 9 * 40 + 1) / 40)

    def test_known_margin(self):
        self.assertAlmostEqual(measure.phase_margin(self.frequency, integrator(self.frequency, 3.3e5, 120)), 60, places=6)

    def test_swapped_sign_is_caught(self):
        self.assertAlmostEqual(measure.phase_margin(self.frequency, -integrator(self.frequency, 3.3e5, 120)), -120, places=6)

    def test_unstable_loop_is_negative(self):
        self.assertAlmostEqual(measure.phase_margin(self.frequency, integrator(self.frequency, 3.3e5, 200)), -20, places=6)

    def test_low_frequency_phase_near_180_does_not_matter(self):
        gain = integrator(self.frequency, 3.3e5, 120)
        gain[self.frequency < 100] = -50.0
        gain[self.frequency < 10] = -50.0 - 1e-3j
        self.assertAlmostEqual(measure.phase_margin(self.frequency, gain), 60, places=6)

    def test_rising_crossing_is_ignored(self):
        gain = integrator(self.frequency, 3.3e5, 120)
        gain[self.frequency < 1e3] = 0.5j
        self.assertAlmostEqual(measure.phase_margin(self.frequency, gain), 60, places=6)

    def test_worst_of_two_crossings_in_either_order(self):
        frequency = numpy.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
        magnitude = numpy.array([2.0, 0.5, 0.5, 2.0, 0.5, 0.5])
        for lags in ((100, 150), (150, 100)):
            with self.subTest(lags=lags):
                phase = numpy.radians([-lags[0]] * 3 + [-lags[1]] * 3)
                self.assertAlmostEqual(measure.phase_margin(frequency, magnitude * numpy.exp(1j * phase)), 30, places=6)

    def test_no_falling_crossing(self):
        with self.assertRaises(MeasureError):
            measure.phase_margin(self.frequency, numpy.full(self.frequency.size, 0.5 + 0j))
        with self.assertRaises(MeasureError):
            measure.phase_margin(self.frequency, numpy.full(self.frequency.size, 5.0 + 0j))

    def test_garbled_input(self):
        gain = integrator(self.frequency, 3.3e5, 120)
        gain[3] = numpy.nan
        with self.assertRaises(MeasureError):
            measure.phase_margin(self.frequency, gain)
        with self.assertRaises(MeasureError):
            measure.phase_margin(self.frequency[:-1], integrator(self.frequency, 3.3e5, 120))
        with self.assertRaises(MeasureError):
            measure.phase_margin(self.frequency, numpy.zeros(self.frequency.size))


class ModeSegments(unittest.TestCase):
    def test_schedule(self):
        time = numpy.arange(0, 10) * 1e-3
        m2 = numpy.array([0, 0, 0, 0, 0, 0, 0, 0, 1.2, 1.2])
        m1 = numpy.array([0, 0, 0, 0, 1.2, 1.2, 1.2, 1.2, 0, 0])
        m0 = numpy.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0, 1.2])
        segments = measure.mode_segments(time, [m2, m1, m0], 0.6)
        self.assertEqual([mode for mode, _, _ in segments], ["lp", "bp", "hp", "bs", "ap", "ap"])
        numpy.testing.assert_allclose(segments[1][1:], (2e-3, 3e-3))
        numpy.testing.assert_allclose(segments[-1][1:], (9e-3, 9e-3))

    def test_threshold_is_used(self):
        time = numpy.array([0.0, 1.0])
        low = numpy.zeros(2)
        self.assertEqual(measure.mode_segments(time, [low, low, numpy.array([0.5, 0.7])], 0.6)[-1][0], "bp")

    def test_rejects_bad_input(self):
        time = numpy.array([0.0, 1.0])
        with self.assertRaises(MeasureError):
            measure.mode_segments(time, [time, time], 0.6)
        with self.assertRaises(MeasureError):
            measure.mode_segments(time, [time, time, time[:1]], 0.6)
        with self.assertRaises(MeasureError):
            measure.mode_name(8)


if __name__ == "__main__":
    unittest.main()


def mode_sweep(mode, f0, q, per_decade=200, start=100.0, stop=3e3):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    frequency = start * 10 ** (numpy.arange(count) / per_decade)
    return frequency, measure.ideal_response(mode, frequency, f0, q)


class ModeFigures(unittest.TestCase):
    def test_reads_each_mode_alone(self):
        for mode in measure.MODES:
            for f0, q in ((1210.0, 0.7), (905.0, 2.0)):
                with self.subTest(mode=mode, f0=f0, q=q):
                    found_f0, found_q, _ = measure.mode_figures(mode, *mode_sweep(mode, f0, q))
                    self.assertAlmostEqual(found_f0 / f0, 1, delta=1e-3)
                    self.assertAlmostEqual(found_q / q, 1, delta=3e-3)

    def test_gains(self):
        expected = {"lp": 2 / math.sqrt(3), "bp": 1.0, "hp": 2 / math.sqrt(3), "ap": 1.0}
        for mode, gain in expected.items():
            with self.subTest(mode=mode):
                self.assertAlmostEqual(measure.mode_figures(mode, *mode_sweep(mode, 1e3, 1.0))[2], gain, delta=2e-3)
        self.assertLess(measure.mode_figures("bs", *mode_sweep("bs", 1e3, 1.0))[2], 0.01)

    def test_scaled_low_pass_keeps_f0_and_scales_q(self):
        frequency, response = mode_sweep("lp", 1e3, 1.0)
        f0, q, peak = measure.mode_figures("lp", frequency, 2 * response)
        self.assertAlmostEqual(f0, 1e3, delta=1)
        self.assertAlmostEqual(q, 2.0, delta=0.01)
        self.assertAlmostEqual(peak, 4 / math.sqrt(3), delta=0.01)

    def test_wrong_sign_fails(self):
        for mode in ("hp", "ap"):
            frequency, response = mode_sweep(mode, 1e3, 1.0)
            with self.subTest(mode=mode), self.assertRaises(MeasureError):
                measure.mode_figures(mode, frequency, -response)

    def test_rejects_bad_input(self):
        frequency, response = mode_sweep("lp", 1e3, 1.0)
        with self.assertRaises(MeasureError):
            measure.mode_figures("xx", frequency, response)
        with self.assertRaises(MeasureError):
            measure.mode_figures("lp", frequency, [float("nan")] * frequency.size)
        with self.assertRaises(MeasureError):
            measure.mode_figures("bs", frequency[frequency < 500], response[frequency < 500])


class PhaseAt(unittest.TestCase):
    def test_band_pass_is_zero_at_centre_and_signed_either_side(self):
        frequency, response = band_pass_sweep(1e3, 1.0)
        self.assertAlmostEqual(measure.phase_at(frequency, response, 1e3), 0.0, places=3)
        self.assertAlmostEqual(measure.phase_at(frequency, response, 500.0), math.degrees(math.atan(1.5)), places=2)
        self.assertAlmostEqual(measure.phase_at(frequency, response, 2e3), -math.degrees(math.atan(1.5)), places=2)

    def test_delay_gives_its_lag(self):
        frequency, response = band_pass_sweep(1e3, 1.0)
        delayed = response * numpy.exp(-2j * math.pi * frequency * 5e-6)
        self.assertAlmostEqual(measure.phase_at(frequency, delayed, 1e3), -1.8, places=2)

    def test_rejects_outside_and_garbled(self):
        frequency, response = band_pass_sweep(1e3, 1.0)
        with self.assertRaises(MeasureError):
            measure.phase_at(frequency, response, 50.0)
        with self.assertRaises(MeasureError):
            measure.phase_at(frequency[:-1], response, 1e3)
        with self.assertRaises(MeasureError):
            measure.phase_at(frequency, [float("nan")] * frequency.size, 1e3)
