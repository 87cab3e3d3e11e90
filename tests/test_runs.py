import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import runs  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


class SignoffResult(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_figures_of_a_passing_run(self):
        log = write(self.folder / "q.log", "q ss_cold: q=0.99\nsignoff exit 0\n")
        command = write(self.folder / "run" / "command.log", "q = 0.99786\npeak_gain = 0.99557\n")
        figures, error = runs.signoff_result(log, {"": command})
        self.assertIsNone(error)
        self.assertEqual(figures, {"q": 0.99786, "peak_gain": 0.99557})

    def test_missed_row_keeps_its_figures_and_failed_run_does_not(self):
        command = write(self.folder / "run" / "command.log", "q = 1.2\n")
        missed = write(self.folder / "missed.log", "row q, missed on the schematic: 1.2\nsignoff exit 1\n")
        self.assertEqual(runs.signoff_result(missed, {"": command}), ({"q": 1.2}, None))
        failed = write(self.folder / "failed.log", "q: ngspice exited with 1\nsignoff exit 1\n")
        self.assertEqual(runs.signoff_result(failed, {"": command}), ({}, "q: ngspice exited with 1"))

    def test_missing_or_cut_log(self):
        self.assertTrue(runs.signoff_result(self.folder / "none.log", {})[1])
        cut = write(self.folder / "cut.log", "q ss_cold: q=0.99\n")
        self.assertIn("exit status", runs.signoff_result(cut, {})[1])

    def test_garbled_figure(self):
        log = write(self.folder / "q.log", "signoff exit 0\n")
        command = write(self.folder / "run" / "command.log", "q = nan-ish\n")
        with self.assertRaises(runs.RunError):
            runs.signoff_result(log, {"": command})

    def test_points_are_labelled_and_each_must_print(self):
        spec = self.folder / "spec" / "trim"
        write(spec / "ss_cold_temp_-20_vdd_1.08" / "command.log", "f0_error_pct = 0.78\n")
        write(spec / "ss_cold_temp_85_vdd_1.32" / "command.log", "f0_error_pct = -1.07\n")
        write(spec / "ss_cold_bcs_temp_27_vdd_1.2" / "command.log", "f0_error_pct = 9\n")
        points = runs.point_logs(spec, "ss_cold")
        self.assertIn("temp=-20 vdd=1.08", points)
        self.assertIn("temp=85 vdd=1.32", points)
        self.assertEqual(len(points), 2, "a folder of another corner that shares the prefix was taken")
        log = write(self.folder / "trim.log", "signoff exit 0\n")
        figures, error = runs.signoff_result(log, points)
        self.assertIsNone(error)
        self.assertEqual(figures, {"f0_error_pct (temp=-20 vdd=1.08)": 0.78, "f0_error_pct (temp=85 vdd=1.32)": -1.07})
        (spec / "ss_cold_temp_85_vdd_1.32" / "command.log").write_text("no figure here\n")
        self.assertEqual(runs.signoff_result(log, points)[0], {})

    def test_single_run_folder(self):
        spec = self.folder / "spec" / "q"
        write(spec / "ff_hot_low" / "command.log", "q = 1.0\n")
        self.assertEqual(runs.point_logs(spec, "ff_hot_low"), {"": spec / "ff_hot_low" / "command.log"})


class Limits(unittest.TestCase):
    def test_both_ends_and_one_end(self):
        row = {"min": 0.9, "max": 1.1}
        self.assertTrue(runs.meets(0.9, row))
        self.assertFalse(runs.meets(1.1001, row))
        self.assertFalse(runs.meets(0.8999, row))
        self.assertFalse(runs.meets(54.9, {"min": 55}))
        self.assertTrue(runs.meets(55.1, {"min": 55}))
        self.assertFalse(runs.meets(0.051, {"max": 0.05}))


if __name__ == "__main__":
    unittest.main()
