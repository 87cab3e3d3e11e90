import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import LogicBenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def wafer_line(index, error_pct, clipped=0, status="pass", f0_hz=None):
    f0 = "nan" if f0_hz == "nan" else f"{1000.0 * (1 + error_pct / 100):.3f}"
    error = "nan" if f0_hz == "nan" else f"{error_pct:.3f}"
    return (f"wafer {index}: rsh 235.0 dw -0.030 cm 1.350 rppd_scale 0.96154 body_scale 0.94000 mim_scale 0.90000 "
            f"phase_deg 14.5149 phase_lsb 232 code 22 clipped {clipped} f0_hz {f0} error_pct {error} {status}")


def logic_output(wafers=(wafer_line(0, -2.5), wafer_line(1, 1.0, clipped=1)), failures=1, count=None,
                 marker=True, extra=()):
    lines = [
        "check reset_async: pass trim 13 busy 0 clipped 0 with rst_n low before a clock edge, 13 0 0 expected",
        "check threshold_3: FAIL reading -333 gives code 3 clipped 0, -332 gives code 3 clipped 0",
        "check bad_reading_5a0: pass reading 12'h5a0 gives code 31 clipped 1 in 5 cycles, 31 clipped in 5 expected",
        *wafers,
        *extra,
        f"wafers = {len(wafers) if count is None else count}",
        f"failures = {failures}",
    ]
    if marker:
        lines += [
            "logic bench finished",
            "- benches/logic_tb.sv:774: Verilog $finish",
            "- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28",
            "- Verilator: $finish at 54ms; walltime 71.549 s; speed 759.090 us/s",
            "- Verilator: cpu 71.515 s on 1 threads; allocated 7 MB",
        ]
    return "\n".join(lines) + "\n"


def reset_output(stages=(0, 2, 0), total=2, marker=True):
    lines = [f"stage step{i}: unknown {count} trim 01x01 busy 0 clipped x" for i, count in enumerate(stages)]
    lines.append(f"unknown_outputs = {total}")
    if marker:
        lines.append("reset test finished")
    return "\n".join(lines) + "\n"


class KnownOutput(unittest.TestCase):

    def test_figures(self):
        figures = logic.figures(logic_output(), reset_output())
        self.assertEqual(figures["failures"], 1)
        self.assertEqual(figures["unknown_outputs"], 2)
        self.assertEqual(figures["checks"], 3)
        self.assertEqual(figures["wafers"], 2)
        self.assertEqual(figures["clipped_wafers"], 1)
        self.assertEqual(figures["unmeasured_wafers"], 0)
        self.assertAlmostEqual(figures["worst_f0_error_pct"], -2.5)

    def test_worst_error_in_both_orders(self):
        for first, second, worst in ((-2.5, 1.0, -2.5), (1.0, -2.5, -2.5), (2.5, -1.0, 2.5), (-1.0, 2.5, 2.5)):
            output = logic_output(wafers=(wafer_line(0, first), wafer_line(1, second)))
            self.assertAlmostEqual(logic.figures(output, reset_output())["worst_f0_error_pct"], worst)

    def test_wafer_fields(self):
        _, _, wafers = logic.parse_logic(logic_output())
        self.assertEqual([wafer.index for wafer in wafers], [0, 1])
        self.assertEqual((wafers[0].code, wafers[0].phase_lsb, wafers[0].clipped), (22, 232, False))
        self.assertAlmostEqual(wafers[0].f0_hz, 975.0)
        self.assertAlmostEqual(wafers[0].rppd_scale, 0.96154)
        self.assertTrue(wafers[1].clipped)

    def test_failed_wafer_counts(self):
        output = logic_output(wafers=(wafer_line(0, 3.4, status="FAIL"), wafer_line(1, 0.2)), failures=2)
        figures = logic.figures(output, reset_output())
        self.assertEqual(figures["failures"], 2)
        self.assertAlmostEqual(figures["worst_f0_error_pct"], 3.4)

    def test_unmeasured_wafer(self):
        output = logic_output(wafers=(wafer_line(0, 0.0, status="FAIL", f0_hz="nan"), wafer_line(1, -0.7)),
                              failures=2)
        figures = logic.figures(output, reset_output())
        self.assertEqual(figures["unmeasured_wafers"], 1)
        self.assertAlmostEqual(figures["worst_f0_error_pct"], -0.7)

    def test_reset_count(self):
        self.assertEqual(logic.parse_reset(reset_output((0, 0, 0), 0)), 0)
        self.assertEqual(logic.parse_reset(reset_output((7, 0, 3), 10)), 10)


class BadOutput(unittest.TestCase):

    def assertFails(self, logic_text=None, reset_text=None):
        with self.assertRaises(LogicBenchError):
            logic.figures(logic_text or logic_output(), reset_text or reset_output())

    def test_missing_marker(self):
        self.assertFails(logic_text=logic_output(marker=False))
        self.assertFails(reset_text=reset_output(marker=False))

    def test_garbled_line(self):
        self.assertFails(logic_text=logic_output(extra=("check reset: maybe trim 13",)))
        self.assertFails(logic_text=logic_output(extra=("%Error: something broke",)))
        self.assertFails(logic_text=logic_output(wafers=(wafer_line(0, 1.0).replace("code 22", "code x"),)))
        self.assertFails(reset_text=reset_output().replace("unknown 2", "unknown two"))

    def test_line_after_marker(self):
        self.assertFails(logic_text=logic_output() + "check late: pass\n")
        self.assertFails(reset_text=reset_output() + "stage late: unknown 0 trim 01101 busy 0 clipped 0\n")

    def test_missing_figure(self):
        self.assertFails(logic_text=logic_output().replace("failures = 1\n", ""))
        self.assertFails(logic_text=logic_output().replace("wafers = 2\n", ""))
        self.assertFails(reset_text=reset_output().replace("unknown_outputs = 2\n", ""))

    def test_missing_wafer(self):
        self.assertFails(logic_text=logic_output(count=3))
        self.assertFails(logic_text=logic_output(wafers=(wafer_line(0, 1.0), wafer_line(2, 1.0))))

    def test_counts_that_disagree(self):
        self.assertFails(logic_text=logic_output(failures=0))
        self.assertFails(logic_text=logic_output(failures=2))
        self.assertFails(reset_text=reset_output((0, 2, 0), 0))

    def test_figure_printed_twice(self):
        self.assertFails(logic_text=logic_output(extra=("failures = 1",)))

    def test_passed_wafer_without_frequency(self):
        self.assertFails(logic_text=logic_output(wafers=(wafer_line(0, 0.0, f0_hz="nan"),)))

    def test_no_check(self):
        text = "\n".join(line for line in logic_output().splitlines() if not line.startswith("check"))
        self.assertFails(logic_text=text.replace("failures = 1", "failures = 0"))

    def test_empty_output(self):
        self.assertFails(logic_text="\n")
        self.assertFails(reset_text="\n")


class Tools(unittest.TestCase):

    def test_missing_tool_fails(self):
        with mock.patch.object(shutil, "which", return_value=None), tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(LogicBenchError):
                logic.run_reset(Path(folder))
            with self.assertRaises(LogicBenchError):
                logic.run_logic(Path(folder))

    def test_missing_model_list_fails(self):
        with mock.patch.object(logic, "MODEL_LIST", ROOT / "model" / "absent.f"):
            with self.assertRaises(LogicBenchError):
                logic.model_sources()


class ResetTest(unittest.TestCase):

    def run_reset(self, source):
        with tempfile.TemporaryDirectory() as folder:
            return logic.parse_reset(logic.run_reset(Path(folder), source))

    def test_design_has_no_unknown_output(self):
        self.assertEqual(self.run_reset(logic.SOURCE), 0)

    def test_missing_reset_is_counted(self):
        self.assertGreater(self.run_reset(CASES / "trim_calc_no_reset.sv"), 0)

    def test_compile_error_fails(self):
        with self.assertRaises(LogicBenchError):
            self.run_reset(CASES / "trim_calc_broken.sv")


if __name__ == "__main__":
    unittest.main()
