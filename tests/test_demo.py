import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402


def write_run(folder, f0=1010.0, q=0.95, scale=None):
    frequency = 100 * 10 ** (numpy.arange(301) / 200)
    frequency = frequency[frequency <= 3e3]
    for mode in measure.MODES:
        response = measure.ideal_response(mode, frequency, f0, q) * (scale or {}).get(mode, 1.0)
        numpy.savetxt(Path(folder) / f"response_{mode}.txt",
                      numpy.column_stack([frequency, response.real, response.imag]))


def run_demo(folder, plot):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "demo.py"), str(folder), "--plot", str(plot)],
                          capture_output=True, text=True, cwd=ROOT)


class Demo(unittest.TestCase):
    def test_table_of_an_ideal_run(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            done = run_demo(folder, Path(folder) / "plot" / "response.png")
            self.assertEqual(done.returncode, 0, done.stderr)
            lines = done.stdout.splitlines()
            self.assertEqual([line.split()[0] for line in lines[1:6]], ["LP", "BP", "HP", "BS", "AP"])
            for line in lines[1:6]:
                words = line.split()
                self.assertAlmostEqual(float(words[1]), 1010.0, delta=1.0)
                self.assertAlmostEqual(float(words[2]), 0.95, delta=0.005)
                self.assertLess(float(words[-1]), 1e-3)
            self.assertTrue((Path(folder) / "plot" / "response.png").stat().st_size > 0)

    def test_error_follows_the_mode(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, scale={"hp": 0.9})
            done = run_demo(folder, Path(folder) / "response.png")
            self.assertEqual(done.returncode, 0, done.stderr)
            errors = {line.split()[0]: float(line.split()[-1]) for line in done.stdout.splitlines()[1:6]}
            # a tenth of the high-pass peak, q / sqrt(1 - 1/(4 q^2)) at q = 0.95
            self.assertAlmostEqual(errors["HP"], 0.1 * 0.95 / math.sqrt(1 - 1 / (4 * 0.95 ** 2)), delta=1e-3)
            self.assertLess(errors["LP"], 1e-3)

    def test_missing_mode_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            (Path(folder) / "response_bs.txt").unlink()
            self.assertNotEqual(run_demo(folder, Path(folder) / "response.png").returncode, 0)

    def test_garbled_data_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            (Path(folder) / "response_lp.txt").write_text("1 2 x\n")
            self.assertNotEqual(run_demo(folder, Path(folder) / "response.png").returncode, 0)


if __name__ == "__main__":
    unittest.main()
