import contextlib
import io
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
os.chdir(ROOT)

import model  # noqa: E402
import model_defaults  # noqa: E402
from harness import BenchError  # noqa: E402


def parameters():
    values = {key: 1.0 for key in model.PARAMETERS}
    table = list(model.PAIR_FIRST + model.PAIR_STEP * numpy.arange(model.PAIR_POINTS))
    values |= {"PAIR_FIRST": model.PAIR_FIRST, "PAIR_STEP": model.PAIR_STEP, "PAIR_A": table, "PAIR_B": table,
               "R0": 8.2e6, "C1": 20.05e-12, "INTEGRATOR_OFFSET": -0.0}
    return values


class Wrapper(unittest.TestCase):
    def test_every_parameter_is_set(self):
        text = model.wrapper(parameters())
        for key in model.PARAMETERS:
            self.assertEqual(text.count(f".{key}("), 1, key)
        self.assertIn(".R0(8.200000000000e+06)", text)
        self.assertIn(".C1(2.005000000000e-11)", text)
        self.assertIn(".INTEGRATOR_OFFSET(0.000000000000e+00)", text)
        self.assertIn(".PAIR_A('{-4.000000000000e-01, -3.750000000000e-01,", text)
        self.assertIn("module biquad_rnm_corner", text)
        self.assertIn("biquad_rnm #(", text)

    def test_missing_unknown_or_garbled_parameters_fail(self):
        values = parameters()
        del values["C_BODY"]
        with self.assertRaisesRegex(BenchError, "C_BODY"):
            model.wrapper(values)
        with self.assertRaisesRegex(BenchError, "NOT_A_PARAMETER"):
            model.wrapper(parameters() | {"NOT_A_PARAMETER": 1.0})
        for bad in (math.nan, math.inf, "1.0", None, True):
            with self.assertRaises(BenchError):
                model.wrapper(parameters() | {"R0": bad})
        with self.assertRaises(BenchError):
            model.wrapper(parameters() | {"PAIR_B": [0.0] * (model.PAIR_POINTS - 1)})
        with self.assertRaises(BenchError):
            model.wrapper(parameters() | {"PAIR_B": [math.nan] * model.PAIR_POINTS})

    def test_wrapper_and_model_pass_lint(self):
        verilator = shutil.which("verilator")
        self.assertIsNotNone(verilator, "verilator must be on PATH")
        with tempfile.TemporaryDirectory() as folder:
            wrapper = Path(folder) / "biquad_rnm_corner.sv"
            wrapper.write_text(model.wrapper(parameters()))
            done = subprocess.run([verilator, "--lint-only", "--timing", "--top-module", "biquad_rnm_corner",
                                   *map(str, model.model_sources()), str(wrapper)],
                                  capture_output=True, text=True, timeout=120)
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)


class Tones(unittest.TestCase):
    frequencies = [500.0, 1000.0]
    good = "model step 10 ns\ntone 5.0e+02 0.3 0.4 0.6\ntone 1.0e+03 0.98 -0.02 0.6\ndone\n"

    def test_tones_are_read(self):
        frequency, ratio = model.parse_tones(self.good, self.frequencies)
        numpy.testing.assert_allclose(frequency, self.frequencies)
        numpy.testing.assert_allclose(ratio, [0.3 + 0.4j, 0.98 - 0.02j])

    def test_missing_or_garbled_output_fails(self):
        cases = [
            self.good.replace("done\n", ""),
            self.good.replace("tone 1.0e+03 0.98 -0.02 0.6\n", ""),
            self.good.replace("0.98", "nan"),
            self.good.replace("0.98", "x"),
            self.good.replace(" 0.6\ndone", "\ndone"),
            self.good.replace("1.0e+03", "1.1e+03"),
            "%Error: model_tb.sv:1: something\n" + self.good,
            "",
        ]
        for output in cases:
            with self.assertRaises(BenchError, msg=output):
                model.parse_tones(output, self.frequencies)


class BlockOutput(unittest.TestCase):
    def test_printed_values(self):
        log = "integrator_offset = 5.8e-04\nother = 1\nintegrator_offset = 6.0e-04\n"
        self.assertEqual(model.read_printed(log, ["integrator_offset"]), {"integrator_offset": 6.0e-4})
        for bad in ("", "integrator_offset = failed\n", "integrator_offset = nan\n"):
            with self.assertRaises(BenchError):
                model.read_printed(bad, ["integrator_offset"])

    def test_ac_files(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ac.txt"
            path.write_text(" 1.0e+01 1.0 0.0 2.0 -1.0\n 1.0e+02 0.5 0.5 2.0 -2.0\n")
            frequency, vectors = model.read_ac(path, ("a", "b"))
            numpy.testing.assert_allclose(frequency, [10.0, 100.0])
            numpy.testing.assert_allclose(vectors["b"], [2 - 1j, 2 - 2j])
            with self.assertRaises(BenchError):
                model.read_ac(path, ("a",))
            path.write_text(" 1.0e+02 1.0 0.0\n 1.0e+01 0.5 0.5\n")
            with self.assertRaises(BenchError):
                model.read_ac(path, ("a",))
            path.write_text(" frequency v(x) v(x)\n 1.0e+01 1.0 0.0\n")
            with self.assertRaises(BenchError):
                model.read_ac(path, ("a",))
            with self.assertRaises(BenchError):
                model.read_ac(Path(folder) / "absent.txt", ("a",))

    def test_point_of_a_sweep(self):
        frequency = numpy.array([100.0, 1000.0, 10000.0])
        self.assertEqual(model.at_frequency(frequency, numpy.array([1, 2, 3]), 1000.0), 2)
        with self.assertRaises(BenchError):
            model.at_frequency(frequency, numpy.array([1, 2, 3]), 1200.0)

    def test_spice_numbers_and_wire_load(self):
        self.assertEqual(model.spice_number("10f"), 10e-15)
        self.assertEqual(model.spice_number("2.2meg"), 2.2e6)
        self.assertEqual(model.spice_number("5"), 5.0)
        with self.assertRaises(BenchError):
            model.spice_number("ten")
        self.assertAlmostEqual(model.wire_load(), 10e-15, delta=1e-20)
        with tempfile.TemporaryDirectory() as folder:
            design = Path(folder) / "design.spice"
            design.write_text("cw1 n1 vss 10f\ncw2 n2 vss 12f\n")
            with self.assertRaises(BenchError):
                model.wire_load(design)


class Defaults(unittest.TestCase):
    def run_file(self, folder, **fields):
        path = Path(folder) / "model_parameters.json"
        path.write_text(json.dumps({"corner": "tt", "vdd": 1.2, "temp": 27.0, "parameters": parameters()} | fields))
        return path

    def test_package_names_its_generator_and_holds_every_value(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "typical.sv"
            self.assertEqual(model_defaults.main([str(self.run_file(folder)), "--output", str(output)]), 0)
            text = output.read_text()
            self.assertTrue(text.splitlines()[0].startswith("// generated by tools/model_defaults.py"))
            self.assertIn("  parameter real R0 = 8.200000000000e+06;", text)
            self.assertIn("  parameter real PAIR_A [0:32] = '{", text)
            self.assertEqual(text.count("parameter real"), len(model.PARAMETERS))

    def test_other_corner_or_broken_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "typical.sv"
            messages = io.StringIO()
            with contextlib.redirect_stderr(messages):
                for fields in ({"corner": "slow"}, {"vdd": 1.08}, {"temp": 85.0}, {"parameters": {"R0": 1.0}}):
                    self.assertEqual(model_defaults.main([str(self.run_file(folder, **fields)), "--output",
                                                          str(output)]), 1, fields)
                broken = Path(folder) / "broken.json"
                broken.write_text("{")
                self.assertEqual(model_defaults.main([str(broken), "--output", str(output)]), 1)
            self.assertIn("not 'tt'", messages.getvalue())
            self.assertFalse(output.exists())

    def test_committed_defaults_are_complete(self):
        text = (ROOT / "model" / "biquad_rnm_typical.sv").read_text()
        self.assertTrue(text.splitlines()[0].startswith("// generated by tools/model_defaults.py"))
        for key in model.PARAMETERS:
            self.assertIn(f"parameter real {key} ", text)


if __name__ == "__main__":
    unittest.main()
