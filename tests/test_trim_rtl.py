import math
import os
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import trim_rtl  # noqa: E402
import trim_thresholds as generator  # noqa: E402

WRAPPER = ROOT / "benches" / "trim_rtl.py"

# the recorded centre phase shifts every reading, so known answers are taken relative to it
OFFSET_DEG = generator.recorded_offset((ROOT / "rtl" / "trim_thresholds.svh").read_text())
TABLE = generator.boundaries(OFFSET_DEG)

CASES = ROOT / "tests" / "cases"


def ideal_phase_deg(ratio):
    return math.degrees(math.atan(ratio - 1.0 / ratio))


def resistance(code):
    return 0.76 + 0.015484 * code


class KnownAnswers(unittest.TestCase):

    def test_centre_reading_gives_code_13(self):
        self.assertEqual(trim_rtl.trim_code(OFFSET_DEG), (13, False))

    def test_positive_phase_asks_for_larger_code(self):
        plus, plus_clipped = trim_rtl.trim_code(OFFSET_DEG + 10.0)
        minus, minus_clipped = trim_rtl.trim_code(OFFSET_DEG - 10.0)
        self.assertEqual((plus, minus), (19, 8))
        self.assertFalse(plus_clipped or minus_clipped)

    def test_code_20_at_its_own_ratio(self):
        phase = ideal_phase_deg(1.002 * resistance(20) / resistance(13)) + OFFSET_DEG
        self.assertEqual(trim_rtl.trim_code(phase), (20, False))

    def test_clipping(self):
        self.assertEqual(trim_rtl.trim_code(120.0), (31, True))
        self.assertEqual(trim_rtl.trim_code(-120.0), (0, True))

    def test_saturation(self):
        self.assertEqual(trim_rtl.quantise(500.0), 2047)
        self.assertEqual(trim_rtl.quantise(-500.0), -2048)
        self.assertEqual(trim_rtl.quantise(0.03), 0)
        self.assertEqual(trim_rtl.quantise(0.04), 1)
        self.assertEqual(trim_rtl.quantise(-0.04), -1)
        self.assertEqual(trim_rtl.trim_code(-1000.0), (0, True))


class Search(unittest.TestCase):

    def test_every_phase_against_the_table(self):
        phases = range(trim_rtl.PHASE_MIN, trim_rtl.PHASE_MAX + 1)
        records = trim_rtl.run([("reset", 0)] + [("start", phase) for phase in phases])
        for phase, record in zip(phases, records[1:]):
            code, clipped = generator.select(phase, TABLE)
            self.assertEqual((record.trim, bool(record.clipped)), (code, clipped), f"phase {phase}")
            self.assertEqual((record.busy, record.cycles), (0, 5), f"phase {phase}")

    def test_phase_is_held_at_start(self):
        records = trim_rtl.run([("reset", 0), ("start", TABLE[20] + 8), ("start", TABLE[5] + 8)])
        self.assertEqual([record.trim for record in records], [13, 20, 5])


class ResetAndReload(unittest.TestCase):

    def test_reset_state(self):
        record = trim_rtl.run([("reset", 0)])[0]
        self.assertEqual(record, trim_rtl.Record(trim=13, clipped=0, busy=0, cycles=0))

    def test_reset_then_reload(self):
        phase = trim_rtl.quantise(OFFSET_DEG - 15.0)
        code, _ = generator.select(phase, TABLE)
        self.assertEqual(code, 5)
        records = trim_rtl.run([("reset", 0), ("start", phase), ("read", 0), ("reset", 0), ("load", code)])
        self.assertEqual([record.trim for record in records], [13, code, code, 13, code])
        self.assertEqual([record.clipped for record in records], [0, 0, 0, 0, 0])

    def test_load_code(self):
        for code in (0, 20, 31):
            self.assertEqual(trim_rtl.load_code(code), code)

    def test_load_clears_clipped(self):
        records = trim_rtl.run([("reset", 0), ("start", 2047), ("load", 30)])
        self.assertEqual([(record.trim, record.clipped) for record in records], [(13, 0), (31, 1), (30, 0)])

    def test_load_out_of_range_is_refused(self):
        for code in (-1, 32, 2.0, True):
            with self.assertRaises(trim_rtl.TrimRtlError):
                trim_rtl.load_code(code)


class Failures(unittest.TestCase):

    def run_wrapper(self, *arguments, environment=None):
        return subprocess.run([sys.executable, str(WRAPPER), *arguments], capture_output=True,
                              text=True, env=environment, cwd=ROOT)

    def test_command_line(self):
        result = self.run_wrapper("--", "-120")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), ["code = 0", "clipped = 1"])

    def test_garbled_argument_fails(self):
        for text in ("abc", "nan", "1e400"):
            result = self.run_wrapper(text)
            self.assertNotEqual(result.returncode, 0, text)
            self.assertEqual(result.stdout, "")

    def test_missing_iverilog_fails(self):
        environment = dict(os.environ, PATH="")
        result = self.run_wrapper("0", environment=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("iverilog", result.stderr)
        self.assertEqual(result.stdout, "")

    def run_stub(self, name):
        with self.assertRaises(trim_rtl.TrimRtlError) as caught:
            trim_rtl.trim_code(0.0, source=CASES / name)
        return str(caught.exception)

    def test_compile_failure_fails(self):
        self.assertIn("compile", self.run_stub("trim_calc_broken.sv"))

    def test_busy_stuck_fails(self):
        self.assertIn("busy did not fall", self.run_stub("trim_calc_stuck_busy.sv"))

    def test_unknown_output_fails(self):
        self.assertIn("cannot parse", self.run_stub("trim_calc_no_reset.sv"))


if __name__ == "__main__":
    unittest.main()
