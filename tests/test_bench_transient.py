import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
os.chdir(ROOT)

import measure  # noqa: E402
import transient_post  # noqa: E402

VDD = 1.2
TONE = 0.05
SCHEDULE = ((0, "lp"), (8e-3, "bp"), (16e-3, "hp"), (24e-3, "bs"), (32e-3, "ap"))
BITS = {"lp": (0, 0, 0), "bp": (0, 0, 1), "hp": (0, 1, 0), "bs": (0, 1, 1), "ap": (1, 0, 0)}


def waveforms(f0=1010.0, q=0.97, scale=None, order=SCHEDULE):
    """A steady-state run through the modes, as the deck writes it, with ideal outputs."""
    scale = scale or {}
    time = numpy.arange(0, 40e-3 + 1e-9, 5e-6)
    vin = numpy.full(time.size, VDD / 2)
    for frequency in transient_post.TONES:
        vin += TONE * numpy.cos(2 * math.pi * frequency * time)
    vout = numpy.full(time.size, VDD / 2)
    pins = numpy.zeros((3, time.size))
    for index, (start, mode) in enumerate(order):
        inside = (time >= start) & (time < (order[index + 1][0] if index + 1 < len(order) else 1))
        for frequency in transient_post.TONES:
            response = scale.get(mode, 1.0) * complex(measure.ideal_response(mode, [frequency], f0, q)[0])
            vout[inside] += TONE * abs(response) * numpy.cos(2 * math.pi * frequency * time[inside] + numpy.angle(response))
        for pin, bit in enumerate(BITS[mode]):
            pins[pin, inside] = bit * VDD
    columns = []
    for vector in (vin, vout, *pins):
        columns += [time, vector]
    return numpy.column_stack(columns)


class Figures(unittest.TestCase):
    def test_ideal_run_has_no_error(self):
        figures = transient_post.figures(waveforms(), VDD)
        self.assertLess(figures["max_error"], 1e-3)
        self.assertAlmostEqual(figures["f0"], 1010.0, delta=0.5)
        self.assertAlmostEqual(figures["q"], 0.97, delta=1e-3)

    def test_worst_mode_in_either_place(self):
        for mode, other in (("ap", "lp"), ("lp", "ap")):
            with self.subTest(mode=mode):
                figures = transient_post.figures(waveforms(scale={mode: 1.1, other: 1.04}), VDD)
                self.assertAlmostEqual(figures[f"error_{mode}"], 0.1 * max(abs(measure.ideal_response(
                    mode, transient_post.TONES, 1010.0, 0.97))), delta=2e-3)
                self.assertEqual(figures["max_error"], figures[f"error_{mode}"])

    def test_inverted_output_is_caught(self):
        figures = transient_post.figures(waveforms(scale={"hp": -1.0}), VDD)
        self.assertGreater(figures["error_hp"], 1.0)

    def test_missing_mode_fails(self):
        order = ((0, "lp"), (8e-3, "bp"), (16e-3, "hp"), (24e-3, "bs"), (32e-3, "bs"))
        with self.assertRaises(measure.MeasureError):
            transient_post.figures(waveforms(order=order), VDD)

    def test_short_mode_fails(self):
        order = ((0, "lp"), (8e-3, "bp"), (16e-3, "hp"), (24e-3, "bs"), (38e-3, "ap"))
        with self.assertRaises(measure.MeasureError):
            transient_post.figures(waveforms(order=order), VDD)


class Script(unittest.TestCase):
    def run_post(self, folder, vdd="1.2"):
        environment = os.environ | {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": vdd}
        return subprocess.run([sys.executable, str(ROOT / "benches" / "transient_post.py")], cwd=ROOT, env=environment,
                              capture_output=True, text=True)

    def test_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            numpy.savetxt(Path(folder) / "transient.txt", waveforms())
            done = self.run_post(folder)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertRegex(done.stdout, r"(?m)^max_error = \S+$")
            self.assertRegex(done.stdout, r"(?m)^error_bs = \S+$")

    def test_missing_or_garbled_data_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_post(folder)
            self.assertNotEqual(done.returncode, 0)
            self.assertEqual(done.stdout, "")
            (Path(folder) / "transient.txt").write_text("1 2 3\nnot numbers\n")
            self.assertNotEqual(self.run_post(folder).returncode, 0)
            table = waveforms()
            table[:, 4] += 1e-6
            numpy.savetxt(Path(folder) / "transient.txt", table)
            self.assertNotEqual(self.run_post(folder).returncode, 0)
            numpy.savetxt(Path(folder) / "transient.txt", waveforms())
            self.assertNotEqual(self.run_post(folder, vdd="").returncode, 0)


if __name__ == "__main__":
    unittest.main()
