import os
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
os.chdir(ROOT)

import thd  # noqa: E402
from harness import BenchError  # noqa: E402

LOG = """No. of Data Rows : 5612
Fourier analysis for v(vout):
  No. Harmonics: 20, THD: 0.734512 %, Gridsize: 200, Interpolation Degree: 1

Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase
"""


class TotalDistortion(unittest.TestCase):
    def test_reads_percent(self):
        self.assertEqual(thd.total_distortion(LOG), 0.734512)

    def test_missing_analysis(self):
        with self.assertRaises(BenchError):
            thd.total_distortion("No. of Data Rows : 5612\n")

    def test_two_analyses(self):
        with self.assertRaises(BenchError):
            thd.total_distortion(LOG + LOG)

    def test_too_few_harmonics(self):
        with self.assertRaises(BenchError):
            thd.total_distortion(LOG.replace("Harmonics: 20", "Harmonics: 10"))

    def test_garbled_value(self):
        with self.assertRaises(BenchError):
            thd.total_distortion(LOG.replace("0.734512", "nan%x"))

    def test_other_node_is_not_read(self):
        with self.assertRaises(BenchError):
            thd.total_distortion(LOG.replace("v(vout)", "v(vin)"))


class Arguments(unittest.TestCase):
    def test_defaults(self):
        self.assertEqual(thd.parse_arguments([]), ("bp", 1e3, 0.1))

    def test_mode_frequency_amplitude(self):
        self.assertEqual(thd.parse_arguments(["lp", "856", "0.15"]), ("lp", 856.0, 0.15))
        self.assertEqual(thd.parse_arguments(["hp", "1.5e3", "0.1"]), ("hp", 1500.0, 0.1))

    def test_garbled(self):
        for arguments in (["lp", "856", "150m"], ["lp", "856", "150mv"], ["lp", "8x56", "0.15"],
                          ["lp", "856", "nan"], ["lp", "856", "inf"], ["lp", "-856", "0.15"],
                          ["low", "856", "0.15"], ["lp", "856", ""]):
            with self.subTest(arguments=arguments), self.assertRaises(BenchError):
                thd.parse_arguments(arguments)

    def test_out_of_range(self):
        for arguments in (["lp", "856", "1.5"], ["lp", "0", "0.15"], ["lp", "1e6", "0.15"]):
            with self.subTest(arguments=arguments), self.assertRaises(BenchError):
                thd.parse_arguments(arguments)

    def test_count(self):
        for arguments in (["lp"], ["lp", "856"], ["lp", "856", "0.15", "1"]):
            with self.subTest(arguments=arguments), self.assertRaises(BenchError):
                thd.parse_arguments(arguments)


class Deck(unittest.TestCase):
    def test_whole_periods_after_settling(self):
        for frequency in (1e3, 856.0, 123.4):
            cycles = (thd.stop_time(frequency) - thd.SETTLE) * frequency
            self.assertAlmostEqual(cycles, thd.CYCLES, places=9)

    def test_fourier_at_the_signal_frequency(self):
        lines = thd.body(856.0, 0.15)
        self.assertIn("fourier 856.0 v(vout)", lines)
        self.assertTrue(lines[0].startswith("vsignal sig mid dc 0 sin(0 0.15 856.0 "))
        self.assertTrue(any(line.startswith("tran 1u ") and line.endswith(f" 0 {thd.MAX_STEP}") for line in lines))

    def test_default_deck_unchanged(self):
        lines = thd.body(*thd.DEFAULTS[1:])
        self.assertIn("fourier 1000.0 v(vout)", lines)
        self.assertIn(f"tran 1u 0.011 0 {thd.MAX_STEP}", lines)


if __name__ == "__main__":
    unittest.main()
