import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import mismatch_stats  # noqa: E402
from mismatch_stats import StatsError  # noqa: E402


class Figures(unittest.TestCase):
    def test_reads_printed_lines(self):
        text = "Doing analysis at TEMP = 27\noffset_mv = 1.5e+00\n  gm_ratio = 9.99e-01\nnote: x = y\n"
        self.assertEqual(mismatch_stats.figures(text), {"offset_mv": 1.5, "gm_ratio": 0.999})

    def test_garbled_number_fails(self):
        with self.assertRaises(StatsError):
            mismatch_stats.figures("offset_mv = 1.5e+0x\n")
        with self.assertRaises(StatsError):
            mismatch_stats.figures("offset_mv = nan\n")


class Statistics(unittest.TestCase):
    def test_known_answer(self):
        samples = [{"a": 1.0, "b": 10.0}, {"a": 2.0, "b": 30.0}, {"a": 3.0, "b": 20.0}]
        table = {row[0]: row[1:] for row in mismatch_stats.statistics(samples)}
        self.assertEqual(table["a"], (2.0, 1.0, 1.0, 3.0))
        self.assertAlmostEqual(table["b"][1], 10.0)
        self.assertEqual(table["b"][2:], (10.0, 30.0))

    def test_extremes_in_either_order(self):
        for values in ([1.0, 5.0], [5.0, 1.0]):
            row = mismatch_stats.statistics([{"a": value} for value in values])[0]
            self.assertEqual(row[3:], (1.0, 5.0))

    def test_missing_figure_fails(self):
        with self.assertRaises(StatsError):
            mismatch_stats.statistics([{"a": 1.0, "b": 2.0}, {"a": 1.0}])

    def test_too_few_samples_fail(self):
        with self.assertRaises(StatsError):
            mismatch_stats.statistics([{"a": 1.0}])
        with self.assertRaises(StatsError):
            mismatch_stats.statistics([{}, {}])


class Command(unittest.TestCase):
    def run_tool(self, texts, samples):
        with tempfile.TemporaryDirectory() as folder:
            paths = []
            for index, text in enumerate(texts):
                path = Path(folder) / f"seed{index + 1}.log"
                path.write_text(text)
                paths.append(str(path))
            return subprocess.run([sys.executable, str(ROOT / "tools" / "mismatch_stats.py"), "--samples", str(samples),
                                   "--title", "test", *paths], capture_output=True, text=True)

    def test_prints_table(self):
        done = self.run_tool(["a = 1\n", "a = 3\n"], 2)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.splitlines()[2].split(), ["a", "2", "1.414", "1", "3"])

    def test_wrong_count_fails(self):
        self.assertNotEqual(self.run_tool(["a = 1\n", "a = 3\n"], 3).returncode, 0)

    def test_empty_log_fails(self):
        self.assertNotEqual(self.run_tool(["a = 1\n", ""], 2).returncode, 0)


if __name__ == "__main__":
    unittest.main()
