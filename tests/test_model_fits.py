import math
import os
import sys
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
os.chdir(ROOT)

import model  # noqa: E402
from harness import BenchError  # noqa: E402

FREQUENCY = 10.0 * 10 ** (numpy.arange(81) / 20)
BAND = (FREQUENCY >= 300) & (FREQUENCY <= 3000)
S = 2j * math.pi * FREQUENCY


class LowPass(unittest.TestCase):
    def test_first_order_gives_back_gain_and_tau(self):
        tau = 5.0e-6
        gain, bandwidth = model.fit_pole(FREQUENCY[BAND], 0.98 / (1 + S[BAND] * tau))
        self.assertAlmostEqual(gain, 0.98, places=9)
        self.assertAlmostEqual(1 / (2 * math.pi * bandwidth), tau, delta=1e-12)
        self.assertAlmostEqual(model.fit_lowpass(FREQUENCY[BAND], 1 / (1 + S[BAND] * 2 * tau)), 2 * tau, delta=1e-12)

    def test_a_lead_is_not_a_low_pass(self):
        with self.assertRaises(BenchError):
            model.fit_pole(FREQUENCY[BAND], 1 + S[BAND] * 5e-6)


class ZTransfer(unittest.TestCase):
    def line(self):
        return 1 / model.ladder_admittance(FREQUENCY, 7.9e6, 1.5e-12)

    def test_known_transfer_gives_back_gain_and_copied_capacitance(self):
        impedance = self.line()
        for copied in (0.7e-12, -0.2e-12):
            transfer = 1.002 * (1 + S * copied * impedance) / (1 + S * 5e-6)
            gain, found = model.fit_z_transfer(FREQUENCY[BAND], transfer[BAND], impedance[BAND], 5e-6)
            self.assertAlmostEqual(gain, 1.002, places=9)
            self.assertAlmostEqual(found / 1e-12, copied / 1e-12, places=7)

    def test_a_wrong_tau_leaves_a_different_copy(self):
        impedance = self.line()
        transfer = (1 + S * 0.7e-12 * impedance) / (1 + S * 5e-6)
        _, found = model.fit_z_transfer(FREQUENCY[BAND], transfer[BAND], impedance[BAND], 2.5e-6)
        self.assertLess(found, 0.5e-12)


class Loop(unittest.TestCase):
    def test_second_order_loop(self):
        gain = model.second_order(FREQUENCY, 1.00003, 150e3, 43e3)
        track, bandwidth, resonance = model.fit_loop(FREQUENCY[BAND], gain[BAND])
        self.assertAlmostEqual(track, 1.00003, places=8)
        self.assertAlmostEqual(bandwidth / 150e3, 1, places=6)
        self.assertAlmostEqual(resonance / 43e3, 1, places=5)

    def test_first_order_loop_has_no_resonance(self):
        gain = 0.9999 / (1 + S / (2 * math.pi * 91.5e3))
        track, bandwidth, resonance = model.fit_loop(FREQUENCY[BAND], gain[BAND])
        self.assertAlmostEqual(track, 0.9999, places=8)
        self.assertAlmostEqual(bandwidth / 91.5e3, 1, places=6)
        self.assertEqual(resonance, 0.0)

    def test_an_inverted_response_fails(self):
        with self.assertRaises(BenchError):
            model.fit_loop(FREQUENCY[BAND], -model.second_order(FREQUENCY[BAND], 1.0, 150e3, 43e3))


class OutputImpedance(unittest.TestCase):
    def test_series_resistance_and_parallel_inductor(self):
        impedance = model.source_impedance(FREQUENCY, 3360.0, 24.0, 5.7e6)
        inductance, parallel = model.fit_output_impedance(FREQUENCY[BAND], impedance[BAND], 3360.0)
        self.assertAlmostEqual(inductance / 24.0, 1, places=6)
        self.assertAlmostEqual(parallel / 5.7e6, 1, places=5)

    def test_a_capacitive_output_fails(self):
        impedance = 3360.0 + 1 / (S * 1e-9)
        with self.assertRaises(BenchError):
            model.fit_output_impedance(FREQUENCY[BAND], impedance[BAND], 3360.0)


class Line(unittest.TestCase):
    def test_known_ladder_gives_back_resistance_and_body(self):
        admittance = model.ladder_admittance(FREQUENCY, 7.88e6, 1.53e-12)
        resistance, body = model.fit_line(FREQUENCY, admittance)
        self.assertAlmostEqual(resistance / 7.88e6, 1, places=6)
        self.assertAlmostEqual(body / 1.53e-12, 1, places=5)

    def test_lead_follows_a_third_of_the_body(self):
        lead = numpy.angle(model.ladder_admittance([1e3], 7.88e6, 1.53e-12)[0])
        self.assertAlmostEqual(lead / (2 * math.pi * 1e3 * 7.88e6 * 1.53e-12 / 3), 1, delta=0.01)

    def test_a_lagging_line_fails(self):
        admittance = numpy.conj(model.ladder_admittance(FREQUENCY, 7.88e6, 1.53e-12))
        with self.assertRaises(BenchError):
            model.fit_line(FREQUENCY, admittance)


class PairShape(unittest.TestCase):
    grid = model.PAIR_FIRST + model.PAIR_STEP * numpy.arange(model.PAIR_POINTS)

    def transfer(self, volts):
        return 0.6 + 0.998 * (volts + 0.05 * volts ** 2 - 0.3 * volts ** 3)

    def test_known_transfer_gives_its_table(self):
        shape, gain = model.pair_shape(self.grid, self.transfer(self.grid))
        slope = 0.998 * (1 - 0.3 * model.PAIR_STEP ** 2)
        numpy.testing.assert_allclose(shape, (self.transfer(self.grid) - 0.6) / slope, atol=1e-12)
        self.assertAlmostEqual(gain, slope, places=12)
        self.assertEqual(shape[model.PAIR_POINTS // 2], 0.0)

    def test_even_part_keeps_its_sign(self):
        shape, gain = model.pair_shape(self.grid, self.transfer(self.grid))
        self.assertAlmostEqual(model.even_part(shape, 0.1) / (0.998 * 0.05 * 0.01 / gain), 1, places=9)
        shape, _ = model.pair_shape(self.grid, 1.2 - self.transfer(-self.grid))
        self.assertAlmostEqual(model.even_part(shape, 0.1) / -0.0005, 1, delta=0.01)

    def test_falling_or_open_loop_transfer_fails(self):
        for response in (0.6 - self.grid, 0.6 + 2 * self.grid, 0.6 + 0.5 * self.grid, 0.6 + 1e-3 * self.grid):
            with self.assertRaises(BenchError):
                model.pair_shape(self.grid, response)

    def test_other_grid_fails(self):
        with self.assertRaises(BenchError):
            model.pair_shape(self.grid * 2, self.grid)
        with self.assertRaises(BenchError):
            model.pair_shape(self.grid[:-1], self.grid[:-1])
        with self.assertRaises(BenchError):
            model.pair_shape(self.grid, self.grid[:-1])

    def test_garbled_transfer_fails(self):
        response = self.transfer(self.grid)
        response[3] = math.nan
        with self.assertRaises(BenchError):
            model.pair_shape(self.grid, response)

    def test_folded_back_transfer_fails(self):
        response = self.grid - 4 * numpy.clip(self.grid - 0.3, 0, None)
        with self.assertRaises(BenchError):
            model.pair_shape(self.grid, response)


if __name__ == "__main__":
    unittest.main()


class Extraction(unittest.TestCase):
    """Block runs made up from known parameters, with the signs that blocks.sp gives them."""

    known = {
        "R0": 8.2e6, "C_BODY": 1.6e-12, "C1": 20.05e-12, "RG0": 2.06e6, "CG_FIXED": 1.47e-12, "CG_STEP": 57.8e-15,
        "INTEGRATOR_TRACK_Y1": 1.00002, "INTEGRATOR_TRACK_Y2": 0.99998, "INTEGRATOR_TRACK_Y3": 1.00004,
        "INTEGRATOR_BANDWIDTH": 150e3, "INTEGRATOR_RESONANCE": 43e3, "INTEGRATOR_RX": 3360.0,
        "INTEGRATOR_LX": 24.0, "INTEGRATOR_RP": 5.7e6, "INTEGRATOR_OFFSET": 0.58e-3, "INTEGRATOR_Z_GAIN": 1.0009,
        "INTEGRATOR_C_COPY": 0.37e-12, "INTEGRATOR_C_ZA": 0.35e-12, "INTEGRATOR_G_Z": 0.23e-9,
        "INTEGRATOR_C_Z": 108e-15, "INTEGRATOR_COPY_ERROR": -0.2e-12, "INTEGRATOR_C_Y2": 106e-15,
        "INTEGRATOR_C_Y3": 104e-15, "C_MILLER": 0.387e-12, "OUTPUT_TRACK_Y1": 1.00002, "OUTPUT_TRACK_Y2": 0.99999,
        "OUTPUT_TRACK_Y3": 1.00001, "OUTPUT_BANDWIDTH": 91.5e3, "OUTPUT_RESONANCE": 0.0, "OUTPUT_OFFSET": 0.5e-3,
        "OUTPUT_C_Y1": 107e-15, "OUTPUT_C_Y3": 103e-15, "REFERENCE_BANDWIDTH": 47.6e3, "REFERENCE_RESONANCE": 0.0,
        "REFERENCE_RX": 245.0, "VCM_OFFSET": 0.503e-3,
    }

    def runs(self):
        k = self.known
        f, s = FREQUENCY, S
        r13, c13 = k["R0"] * model.LENGTH, k["C_BODY"] * model.LENGTH
        line = model.ladder_admittance(f, r13, c13)
        source = model.source_impedance(f, k["INTEGRATOR_RX"], k["INTEGRATOR_LX"], k["INTEGRATOR_RP"])
        rg = {code: k["RG0"] * (0.76 + 0.015484 * code) for code in (0, 13, 31)}
        tau = rg[13] * (k["CG_FIXED"] + 13 * k["CG_STEP"] + k["INTEGRATOR_C_ZA"])
        copied = k["C_MILLER"] + k["INTEGRATOR_C_COPY"]

        def integrator(track):
            drive = model.second_order(f, track, k["INTEGRATOR_BANDWIDTH"], k["INTEGRATOR_RESONANCE"])
            vx = drive / (1 + source * line)
            return vx, line * vx

        def output(track):
            return model.second_order(f, track, k["OUTPUT_BANDWIDTH"], k["OUTPUT_RESONANCE"])

        vx1, ix1 = integrator(k["INTEGRATOR_TRACK_Y1"])
        vx2, ix2 = integrator(-k["INTEGRATOR_TRACK_Y2"])
        vx3, ix3 = integrator(k["INTEGRATOR_TRACK_Y3"])
        vxx = source / (1 + source * line)
        y1 = {"vx": vx1, "ix": ix1, "iz": k["INTEGRATOR_Z_GAIN"] * (ix1 + s * copied * vx1) / (1 + s * tau),
              "iy": -s * 100e-15, "vcc": 0.1 + 0 * s, "vza": 0.1 / (1 + s * tau),
              "vo": output(k["OUTPUT_TRACK_Y1"]), "io": -s * k["OUTPUT_C_Y1"],
              "vr": -model.second_order(f, 1.0, k["REFERENCE_BANDWIDTH"], 0.0), "icap": -s * k["C1"],
              "imiller": -s * k["C_MILLER"]}
        for code in (0, 13, 31):
            bank = k["CG_FIXED"] + code * k["CG_STEP"] + c13 / r13 * rg[code]
            y1 |= {f"bankza{code}": 0.8 * s * bank, f"bankcc{code}": 0.2 * s * bank}
        y2 = {"vx": vx2, "ix": ix2, "iy": -s * k["INTEGRATOR_C_Y2"], "vo": output(-k["OUTPUT_TRACK_Y2"]),
              "io": -s * 90e-15, "vr": k["REFERENCE_RX"] + s * 1e-3}
        y3 = {"vx": vx3, "ix": ix3, "iy": -s * k["INTEGRATOR_C_Y3"], "vo": output(k["OUTPUT_TRACK_Y3"]),
              "io": -s * k["OUTPUT_C_Y3"]}
        ac = {"y1": (f, y1), "y2": (f, y2), "y3": (f, y3), "x": (f, {"vx": vxx, "ix": line * vxx}),
              "z": (f, {"iz": -(k["INTEGRATOR_G_Z"] + s * k["INTEGRATOR_C_Z"])})}
        line_current = 7.5e-11
        printed = {"integrator_offset": k["INTEGRATOR_OFFSET"] / (1 + k["INTEGRATOR_RX"] / r13),
                   "integrator_line_current": line_current,
                   "integrator_z_current": k["INTEGRATOR_Z_GAIN"] * line_current + k["INTEGRATOR_COPY_ERROR"],
                   "output_offset": k["OUTPUT_OFFSET"], "reference_offset": k["VCM_OFFSET"]}
        grid = model.PAIR_FIRST + model.PAIR_STEP * numpy.arange(model.PAIR_POINTS)
        pair_a = (grid, 0.6 + 0.9994 * 0.45 * numpy.tanh(grid / 0.45))
        pair_b = (grid, 0.6 + 0.9992 * grid)
        return ac, printed, (0.02, 0.02 / rg[13]), pair_a, pair_b

    def test_known_parameters_come_back(self):
        parameters, checks = model.extract(*self.runs(), 10e-15)
        for key, value in self.known.items():
            tolerance = 2e-3 if key in ("INTEGRATOR_C_COPY", "INTEGRATOR_C_ZA") else 1e-4
            self.assertAlmostEqual(parameters[key] / value if value else parameters[key], 1 if value else 0,
                                   delta=tolerance, msg=key)
        self.assertEqual(parameters["C2"], parameters["C1"])
        self.assertEqual(parameters["C_WIRE"], 10e-15)
        self.assertLess(abs(checks["integrator_phase_error_deg"]), 1e-4)
        self.assertLess(abs(checks["integrator_gain_error_pct"]), 1e-4)
        slope = 0.9994 * 0.45 * math.tanh(model.PAIR_STEP / 0.45) / model.PAIR_STEP
        self.assertAlmostEqual(checks["pair_a_gain"], slope, places=9)
        self.assertAlmostEqual(checks["pair_b_gain"], 0.9992, delta=1e-9)
        self.assertLess(abs(checks["pair_a_even_100mv_uv"]), 1e-6)
        self.assertLess(parameters["PAIR_A"][0], 0)

    def test_a_run_on_other_frequencies_fails(self):
        ac, *rest = self.runs()
        ac["z"] = (FREQUENCY * 1.01, ac["z"][1])
        with self.assertRaises(BenchError):
            model.extract(ac, *rest, 10e-15)
