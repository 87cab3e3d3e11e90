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


if __name__ == "__main__":
    unittest.main()
