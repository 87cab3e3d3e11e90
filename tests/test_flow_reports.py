import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import read_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
EARLY_REPORT = (CASES / "flow_route_drc.rpt").read_text()
EARLY_LOG = (CASES / "flow_route.log").read_text()
CLEAN_LOG = (CASES / "flow_route_clean.log").read_text()
SLOW = (CASES / "flow_timing_slow.txt").read_text()
FAST = (CASES / "flow_timing_fast.txt").read_text()


def timing(setup, hold, **changes):
    figures = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "endpoints": 65.0,
        "unconstrained_endpoints": 0.0,
        "cell_count": 351.0,
        "area_um2": 4768.2,
        "die_area_um2": 14641.0,
    }
    figures.update(changes)
    return figures


def figure(lines, name):
    for line in lines:
        key, value = line.split(" = ")
        if key == name:
            return float(value)
    raise KeyError(name)


class RouteReport(unittest.TestCase):

    def test_early_report_lists_every_violation(self):
        self.assertEqual(read_flow.count_drc_report(EARLY_REPORT), 29)

    def test_router_count_is_taken_after_the_last_iteration(self):
        self.assertEqual(read_flow.final_route_count(EARLY_LOG), 29)
        self.assertEqual(read_flow.final_route_count(CLEAN_LOG), 0)

    def test_report_and_log_agree(self):
        self.assertEqual(read_flow.route_violations(EARLY_REPORT, EARLY_LOG), 29)
        self.assertEqual(read_flow.route_violations("", CLEAN_LOG), 0)

    def test_comment_lines_are_part_of_an_entry(self):
        text = (
            "violation type: Cut Spacing\n"
            "\tsrcs: net:a net:b\n"
            "\tcomment: adjacent cuts\n"
            "\tbbox = (1.0000, 2.0000) - (1.5000, 2.5000) on Layer Via1\n"
        )
        self.assertEqual(read_flow.count_drc_report(text), 1)

    def test_empty_report_against_a_nonzero_count_fails(self):
        with self.assertRaises(read_flow.ReportError):
            read_flow.route_violations("", EARLY_LOG)

    def test_truncated_report_fails(self):
        lines = EARLY_REPORT.splitlines(keepends=True)
        with self.assertRaises(read_flow.ReportError):
            read_flow.route_violations("".join(lines[:-3]), EARLY_LOG)

    def test_entry_without_box_fails(self):
        lines = EARLY_REPORT.splitlines(keepends=True)
        with self.assertRaises(read_flow.ReportError):
            read_flow.count_drc_report("".join(lines[:2] + lines[3:]))

    def test_garbled_line_fails(self):
        with self.assertRaises(read_flow.ReportError):
            read_flow.count_drc_report(EARLY_REPORT.replace("\tbbox = (", "\tbbox (", 1))

    def test_log_without_count_fails(self):
        with self.assertRaises(read_flow.ReportError):
            read_flow.final_route_count(EARLY_LOG.replace("DRT-0199", "DRT-0000"))

    def test_log_that_stops_inside_routing_fails(self):
        unfinished = EARLY_LOG.split("[INFO DRT-0198]")[0]
        with self.assertRaises(read_flow.ReportError):
            read_flow.final_route_count(unfinished)


class TimingFigures(unittest.TestCase):

    def test_recorded_runs_parse(self):
        slow = read_flow.parse_figures(SLOW, "slow")
        fast = read_flow.parse_figures(FAST, "fast")
        self.assertEqual(slow["hold_slack_ns"], 0.3859)
        self.assertEqual(fast["setup_slack_ns"], 38.4158)
        self.assertEqual(slow["cell_count"], 351)

    def test_worst_is_the_least_of_four(self):
        cases = [
            ((37.0, 0.40), (38.0, 0.12), 0.12),
            ((37.0, 0.12), (38.0, 0.40), 0.12),
            ((-0.30, 0.40), (38.0, 0.12), -0.30),
            ((37.0, 0.40), (-0.30, 0.12), -0.30),
            ((37.0, -0.05), (38.0, 0.12), -0.05),
        ]
        for slow, fast, worst in cases:
            with self.subTest(slow=slow, fast=fast):
                lines = read_flow.summarize(
                    {"slow": timing(*slow), "fast": timing(*fast)}, 0
                )
                self.assertEqual(lines[0], f"worst_slack_ns = {worst:.4f}")
                self.assertEqual(figure(lines, "setup_slack_slow_ns"), slow[0])
                self.assertEqual(figure(lines, "hold_slack_fast_ns"), fast[1])

    def test_missing_figure_fails(self):
        text = "\n".join(line for line in SLOW.splitlines() if not line.startswith("hold"))
        with self.assertRaises(read_flow.ReportError):
            read_flow.parse_figures(text, "slow")

    def test_unparsed_value_fails(self):
        for bad in ("hold_slack_ns = nan", "hold_slack_ns = INF", "hold_slack_ns = 0.1.2",
                    "hold_slack_ns 0.13"):
            with self.subTest(bad=bad):
                text = SLOW.replace("hold_slack_ns = 0.3859", bad)
                with self.assertRaises(read_flow.ReportError):
                    read_flow.parse_figures(text, "slow")

    def test_untimed_block_fails(self):
        bad = [
            timing(37.0, 0.4, unconstrained_endpoints=2.0),
            timing(37.0, 0.4, endpoints=0.0),
            timing(1e30, 1e30),
            timing(37.0, 0.4, cell_count=0.0),
        ]
        for figures in bad:
            with self.subTest(figures=figures):
                with self.assertRaises(read_flow.ReportError):
                    read_flow.summarize({"slow": figures, "fast": timing(38.0, 0.1)}, 0)

    def test_missing_corner_fails(self):
        with self.assertRaises(read_flow.ReportError):
            read_flow.summarize({"slow": timing(37.0, 0.4)}, 0)

    def test_corners_of_different_layouts_fail(self):
        with self.assertRaises(read_flow.ReportError):
            read_flow.summarize(
                {"slow": timing(37.0, 0.4), "fast": timing(38.0, 0.1, cell_count=350.0)}, 0
            )


class Command(unittest.TestCase):

    def run_main(self, **paths):
        arguments = {
            "drc-report": CASES / "flow_route_drc.rpt",
            "route-log": CASES / "flow_route.log",
            "slow": CASES / "flow_timing_slow.txt",
            "fast": CASES / "flow_timing_fast.txt",
        }
        arguments.update(paths)
        argv = []
        for name, path in arguments.items():
            argv += [f"--{name}", str(path)]
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = read_flow.main(argv)
        return status, out.getvalue(), err.getvalue()

    def test_prints_the_figures(self):
        status, out, _ = self.run_main()
        self.assertEqual(status, 0)
        lines = out.splitlines()
        self.assertEqual(lines[:2], ["worst_slack_ns = 0.1308", "route_violations = 29"])
        self.assertIn("hold_slack_slow_ns = 0.3859", lines)
        self.assertIn("setup_slack_fast_ns = 38.4158", lines)
        self.assertIn("cell_count = 351", lines)

    def test_missing_report_prints_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            status, out, err = self.run_main(**{"drc-report": Path(folder) / "none.rpt"})
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("route report", err)

    def test_missing_corner_run_prints_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            status, out, err = self.run_main(fast=Path(folder) / "fast.txt")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("fast timing", err)


if __name__ == "__main__":
    unittest.main()
