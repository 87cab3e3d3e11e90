import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
os.chdir(ROOT)

import model_records  # noqa: E402
from model_records import RecordError  # noqa: E402

import logic  # noqa: E402
import model  # noqa: E402


def tone(samples=1000, periods=1, harmonics=(), offset=0.3, fundamental=0.1):
    angle = 2 * math.pi * periods * numpy.arange(samples) / samples
    signal = offset + fundamental * numpy.sin(angle + 0.2)
    for order, amplitude, phase in harmonics:
        signal += amplitude * numpy.sin(order * angle + phase)
    return signal


def thd_output(amplitudes, kept=2, samples=1000, finished=True, extra=(), drop=0):
    lines = ["model step 10 ns, vdd 1.2 V, bp, trim 12, 1000 Hz, 2 amplitudes, 10 settling and 2 kept periods"]
    for amplitude in amplitudes:
        for period in range(kept):
            values = tone(samples, fundamental=amplitude, harmonics=((2, 1e-3 * amplitude, 0.0),))[drop:]
            lines.append(f"period {amplitude:.6e} {period} {samples} " + " ".join(f"{v:.12e}" for v in values))
    lines += list(extra)
    if finished:
        lines += ["done", "- benches/model_thd_tb.sv:92: Verilog $finish",
                  "- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28",
                  "- Verilator: $finish at 36ms; walltime 1.925 s; speed 18.701 ms/s",
                  "- Verilator: cpu 1.925 s on 1 threads; allocated 6 MB"]
    return "\n".join(lines) + "\n"


FOURIER = """Fourier analysis for v(vout):
  No. Harmonics: {count}, THD: {thd} %, Gridsize: 200, Interpolation Degree: 1

Harmonic Frequency       Magnitude       Phase           Norm. Mag       Norm. Phase
-------- ---------       ---------       -----           ---------       -----------
{rows}

Note: Simulation executed from .control section
"""


def fourier_log(magnitudes=(0.6, 0.1, 3e-4, 4e-5), count=None, thd=None, skip=None):
    count = len(magnitudes) if count is None else count
    if thd is None:
        thd = 100 * math.sqrt(sum(m * m for m in magnitudes[2:])) / magnitudes[1]
    rows = [f" {index:<7} {1000 * index:<15} {magnitude:<15.10g} 0               {magnitude / magnitudes[1]:<15.10g} 0"
            for index, magnitude in enumerate(magnitudes) if index != skip]
    return FOURIER.format(count=count, thd=f"{thd:.6g}", rows="\n".join(rows))


def wafer_line(index, sheet, width, mim, error_pct, code=13, clipped=0, passed=None):
    if passed is None:
        passed = math.isfinite(error_pct) and abs(error_pct) <= 3
    f0 = "nan" if not math.isfinite(error_pct) else f"{1000 * (1 + error_pct / 100):.3f}"
    error = "nan" if not math.isfinite(error_pct) else f"{error_pct:.3f}"
    return (f"wafer {index}: rsh {sheet:.1f} dw {width:.3f} cm {mim:.3f} rppd_scale 1.00000 body_scale 1.00000 "
            f"mim_scale 1.00000 phase_deg 0.1000 phase_lsb 2 code {code} clipped {clipped} f0_hz {f0} "
            f"error_pct {error} {'pass' if passed else 'FAIL'}")


DRAWN = [{"index": 4, "sheet": 261.23, "width": 0.0042, "mim": 1.4876},
         {"index": 5, "sheet": 247.9, "width": -0.0113, "mim": 1.5512}]


def yield_output(lines=None, wafers=2, failures=None, finished=True, checks=("centre_known_1",)):
    if lines is None:
        lines = [wafer_line(4, 261.23, 0.0042, 1.4876, 0.5), wafer_line(5, 247.9, -0.0113, 1.5512, -3.4)]
    if failures is None:
        failures = sum(1 for line in lines if line.endswith("FAIL"))
    text = [f"check {name}: pass 1234.500 Hz" for name in checks] + list(lines)
    text += [f"wafers = {wafers}", f"failures = {failures}"]
    if finished:
        text += [model_records.YIELD_MARKER, "- benches/model_yield_tb.sv:64: Verilog $finish"]
    return "\n".join(text) + "\n"


def wafer(index, error_pct, code=13, clipped=False, passed=None):
    if passed is None:
        passed = math.isfinite(error_pct) and abs(error_pct) <= 3
    f0 = 1000 * (1 + error_pct / 100) if math.isfinite(error_pct) else math.nan
    return logic.Wafer(index, 260.0, 0.0, 1.5, 1.0, 1.0, 1.0, 0.0, 0, code, clipped, f0, error_pct, passed)


class Distortion(unittest.TestCase):

    def test_known_harmonics(self):
        signal = tone(harmonics=((2, 2e-3, 0.3), (3, 5e-4, 1.1), (12, 1e-2, 0.0)))
        amplitudes = model_records.harmonics(signal)
        self.assertAlmostEqual(amplitudes[0], 0.1, places=12)
        self.assertAlmostEqual(amplitudes[1], 2e-3, places=12)
        self.assertAlmostEqual(amplitudes[2], 5e-4, places=12)
        self.assertAlmostEqual(model_records.thd_pct(amplitudes), 100 * math.hypot(2e-3, 5e-4) / 0.1, places=10)

    def test_harmonic_ten_and_up_are_left_out(self):
        signal = tone(harmonics=((9, 1e-3, 0.0), (10, 5e-2, 0.0)))
        self.assertAlmostEqual(model_records.thd_pct(model_records.harmonics(signal)), 1.0, places=9)

    def test_two_periods(self):
        signal = tone(samples=2000, periods=2, harmonics=((2, 4e-3, 0.0),))
        self.assertAlmostEqual(model_records.thd_pct(model_records.harmonics(signal, periods=2)), 4.0, places=9)
        self.assertGreater(abs(model_records.thd_pct(model_records.harmonics(signal, periods=1)) - 4.0), 1.0)

    def test_bad_records_fail(self):
        signal = tone()
        signal[17] = math.nan
        for record in (signal, tone()[:18], [[1.0, 2.0]] * 40):
            with self.assertRaises(RecordError):
                model_records.harmonics(record)
        with self.assertRaises(RecordError):
            model_records.thd_pct([0.0, 1e-3])
        with self.assertRaises(RecordError):
            model_records.thd_pct([0.1])

    def test_settled(self):
        period = tone(harmonics=((2, 1e-4, 0.0), (3, 3e-5, 0.0)))
        result = model_records.settled_distortion([period, period])
        self.assertAlmostEqual(result["thd_pct"], 100 * math.hypot(1e-4, 3e-5) / 0.1, places=9)
        self.assertAlmostEqual(result["h2_pct"], 0.1, places=9)
        self.assertAlmostEqual(result["h3_pct"], 0.03, places=9)
        self.assertAlmostEqual(result["peak_high"], period.max())

    def test_unsettled_fails(self):
        with self.assertRaises(RecordError):
            model_records.settled_distortion([tone(fundamental=0.1), tone(fundamental=0.1001)])
        with self.assertRaises(RecordError):
            model_records.settled_distortion([tone()])


class ThdOutput(unittest.TestCase):

    def test_reads_every_amplitude(self):
        periods = model_records.parse_thd_run(thd_output([0.02, 0.1]), [0.02, 0.1])
        self.assertEqual(sorted(periods), [0.02, 0.1])
        self.assertEqual(len(periods[0.1]), 2)
        result = model_records.settled_distortion(periods[0.1])
        self.assertAlmostEqual(result["fundamental"], 0.1, places=9)
        self.assertAlmostEqual(result["thd_pct"], 0.1, places=6)

    def test_missing_or_garbled_output_fails(self):
        amplitudes = [0.02, 0.1]
        cases = [
            thd_output(amplitudes, finished=False),
            thd_output(amplitudes, drop=1),
            thd_output([0.02]),
            thd_output([0.1, 0.02]),
            thd_output(amplitudes, kept=1),
            thd_output(amplitudes, extra=["%Error: model_thd_tb.sv:12: something"]),
            thd_output(amplitudes).replace("e-01", "e-0x", 1),
            thd_output(amplitudes) + "period 1e-1 2 1000 0.1\n",
            "",
        ]
        for text in cases:
            with self.assertRaises(RecordError):
                model_records.parse_thd_run(text, amplitudes)


class Crossing(unittest.TestCase):

    def test_interpolated_on_log_scales(self):
        below, above, crossing = model_records.limit_crossing([100, 200, 300], [0.1, 0.5, 2.0])
        self.assertEqual((below, above), (200, 300))
        self.assertAlmostEqual(crossing, 200 * 1.5 ** 0.5, places=9)

    def test_order_of_the_points_does_not_matter(self):
        self.assertEqual(model_records.limit_crossing([300, 100, 200], [2.0, 0.1, 0.5]),
                         model_records.limit_crossing([100, 200, 300], [0.1, 0.5, 2.0]))

    def test_a_point_on_the_limit_is_the_crossing(self):
        self.assertEqual(model_records.limit_crossing([100, 200, 300], [0.1, 1.0, 2.0])[2], 200)

    def test_ends(self):
        self.assertEqual(model_records.limit_crossing([100, 200], [0.1, 0.5]), (200, None, None))
        self.assertEqual(model_records.limit_crossing([100, 200], [1.5, 3.0]), (None, 100, None))
        with self.assertRaises(RecordError):
            model_records.limit_crossing([100, 200], [0.0, 3.0])
        with self.assertRaises(RecordError):
            model_records.limit_crossing([], [])

    def test_worst_in_both_orders(self):
        self.assertEqual(model_records.worst({"tt": 0.013, "slow": 0.035}), ("slow", 0.035))
        self.assertEqual(model_records.worst({"slow": 0.035, "tt": 0.013}), ("slow", 0.035))
        self.assertEqual(model_records.worst({"tt": 312.0, "fast": 298.0}, pick=min), ("fast", 298.0))
        self.assertEqual(model_records.worst({"fast": 298.0, "tt": 312.0}, pick=min), ("fast", 298.0))
        with self.assertRaises(RecordError):
            model_records.worst({})


class Fourier(unittest.TestCase):

    def test_reads_the_table(self):
        amplitudes, printed = model_records.fourier_table(fourier_log(), harmonics_wanted=4)
        self.assertEqual(list(amplitudes), [0.1, 3e-4, 4e-5])
        self.assertAlmostEqual(printed, 100 * math.hypot(3e-4, 4e-5) / 0.1, places=5)

    def test_bad_tables_fail(self):
        cases = [fourier_log(thd=0.5), fourier_log(skip=2), fourier_log(count=5), fourier_log() + fourier_log(),
                 fourier_log().replace("0.0003", "0.000x"), fourier_log().replace("v(vout)", "v(vin)"), ""]
        for text in cases:
            with self.assertRaises(RecordError):
                model_records.fourier_table(text, harmonics_wanted=4)


class YieldOutput(unittest.TestCase):

    def test_reads_the_batch(self):
        checks, found = model_records.parse_yield(yield_output(), DRAWN)
        self.assertEqual(checks, [("centre_known_1", True, "1234.500 Hz")])
        self.assertEqual(sorted(found), [4, 5])
        self.assertTrue(found[4].passed)
        self.assertFalse(found[5].passed)
        self.assertAlmostEqual(found[5].error_pct, -3.4)

    def test_missing_or_garbled_output_fails(self):
        good = [wafer_line(4, 261.23, 0.0042, 1.4876, 0.5), wafer_line(5, 247.9, -0.0113, 1.5512, -3.4)]
        cases = [
            yield_output(finished=False),
            yield_output(lines=good[:1]),
            yield_output(lines=good[:1], wafers=1),
            yield_output(lines=[good[0], good[0], good[1]]),
            yield_output(lines=[good[0], wafer_line(5, 250.0, -0.0113, 1.5512, -3.4)]),
            yield_output(lines=[good[0], wafer_line(5, 247.9, -0.0113, 1.5512, -3.4, passed=True)], failures=0),
            yield_output(failures=0),
            yield_output(checks=()),
            yield_output().replace("code 13", "code 1x", 1),
            yield_output() + "wafer 6: late\n",
            yield_output(lines=[*good, "error: the bench did not finish in 300 ms of simulated time"]),
            "",
        ]
        for text in cases:
            with self.assertRaises(RecordError):
                model_records.parse_yield(text, DRAWN)


class YieldCount(unittest.TestCase):

    def test_counts(self):
        wafers = [wafer(0, -2.5), wafer(1, 3.5), wafer(2, 1.0, code=31, clipped=True),
                  wafer(3, -4.0, code=0, clipped=True), wafer(4, math.nan, passed=False)]
        figures = model_records.yield_figures(wafers)
        self.assertEqual(figures["wafers"], 5)
        self.assertEqual(figures["within"], 2)
        self.assertAlmostEqual(figures["yield_pct"], 40.0)
        self.assertEqual((figures["clipped"], figures["clipped_low"], figures["clipped_high"]), (2, 1, 1))
        self.assertEqual(figures["clipped_within"], 1)
        self.assertEqual(figures["unmeasured"], 1)
        self.assertAlmostEqual(figures["mean_pct"], (-2.5 + 3.5 + 1.0 - 4.0) / 4)
        self.assertEqual((figures["low_pct"], figures["high_pct"]), (-4.0, 3.5))
        self.assertEqual(figures["codes"], [0, 13, 31])

    def test_largest_error_in_both_orders(self):
        self.assertEqual(model_records.largest_error([wafer(0, -4.0), wafer(1, 3.5)]).index, 0)
        self.assertEqual(model_records.largest_error([wafer(1, 3.5), wafer(0, -4.0)]).index, 0)
        self.assertEqual(model_records.largest_error([wafer(0, -3.5), wafer(1, 4.0)]).error_pct, 4.0)
        self.assertEqual(model_records.largest_error([wafer(1, 4.0), wafer(0, -3.5)]).error_pct, 4.0)

    def test_loss_bound(self):
        self.assertAlmostEqual(model_records.loss_bound(0, 240), 1 - 0.05 ** (1 / 240), places=9)
        self.assertAlmostEqual(model_records.loss_bound(0, 240), 3 / 240, delta=2e-4)
        upper = model_records.loss_bound(2, 100)
        self.assertAlmostEqual(sum(math.comb(100, k) * upper ** k * (1 - upper) ** (100 - k) for k in range(3)),
                               0.05, places=6)
        self.assertGreater(model_records.loss_bound(3, 100), upper)
        self.assertEqual(model_records.loss_bound(5, 5), 1.0)
        with self.assertRaises(RecordError):
            model_records.loss_bound(6, 5)

    def test_a_wafer_marked_within_beyond_the_limit_fails(self):
        with self.assertRaises(RecordError):
            model_records.yield_figures([wafer(0, 3.2, passed=True)])
        with self.assertRaises(RecordError):
            model_records.yield_figures([])


class Wafers(unittest.TestCase):

    def test_fixed_seed(self):
        self.assertEqual(model_records.draw_wafers(5, 1), model_records.draw_wafers(5, 1))
        self.assertNotEqual(model_records.draw_wafers(5, 1), model_records.draw_wafers(5, 2))

    def test_limits_at_three_sigma(self):
        wafers = model_records.draw_wafers(20000, 7)
        for name, (nominal, low, high) in model_records.SPREAD.items():
            values = numpy.array([item[name] for item in wafers])
            self.assertAlmostEqual(values.mean(), nominal, delta=0.05 * (high - low) / 6)
            self.assertAlmostEqual(values.std() / ((high - low) / 6), 1.0, delta=0.03)
        sheet, width = (numpy.array([item[name] for item in wafers]) for name in ("sheet", "width"))
        self.assertLess(abs(numpy.corrcoef(sheet, width)[0, 1]), 0.05)

    def test_include_holds_the_draws(self):
        text = model_records.wafer_include(DRAWN, 4)
        self.assertIn("localparam int WAFERS = 2;", text)
        self.assertIn("localparam int FIRST_WAFER = 4;", text)
        self.assertIn("localparam real WIDTH [WAFERS] = '{0.0042, -0.0113};", text)

    def test_check_wafer_from_the_runs(self):
        check = model_records.check_wafer(ROOT / "runs" / "wafer.toml", "sheet_high_wide_mim_low")
        self.assertEqual(check["sheet"], 285.0)
        self.assertAlmostEqual(check["width"], 0.03)
        self.assertAlmostEqual(check["mim"], 1.35)
        with self.assertRaises(RecordError):
            model_records.check_wafer(ROOT / "runs" / "wafer.toml", "sheet_typical")


class Runs(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_exit_status(self):
        log = self.folder / "run.log"
        log.write_text("building\nmodel_records: the run did not finish\nexit 1\n")
        self.assertEqual(model_records.exit_status(log), (1, "model_records: the run did not finish"))
        log.write_text("tt 20 mV: thd 0.0029 %\n")
        self.assertIsNone(model_records.exit_status(log)[0])
        self.assertIsNone(model_records.exit_status(self.folder / "absent.log")[0])

    def test_missing_tool_fails(self):
        with mock.patch.object(shutil, "which", return_value=None):
            with self.assertRaises(RecordError):
                model_records.verilator()
        with mock.patch.object(model_records, "MODEL_LIST", ROOT / "model" / "absent.f"):
            with self.assertRaises(RecordError):
                model_records.model_sources()

    def corner(self, parameters):
        folder = self.folder / "tt"
        paths = model_records.corner_folders(folder, "tt")
        for path in (paths["model_log"], paths["wrapper"]):
            path.parent.mkdir(parents=True, exist_ok=True)
        paths["model_log"].write_text("signoff exit 0\n")
        paths["model_command"].write_text("f0_error_pct = -0.06\n")
        paths["parameters"].write_text(json.dumps({"corner": "tt", "vdd": 1.2, "temp": 27, "parameters": parameters}))
        paths["wrapper"].write_text(model.wrapper(parameters))
        return paths

    def test_wrapper_must_match_its_parameters(self):
        parameters = {name: 1.0 for name in model.PARAMETERS} | {"PAIR_A": [0.0] * 33, "PAIR_B": [0.0] * 33}
        paths = self.corner(parameters)
        self.assertEqual(model_records.corner_wrapper(paths, "tt")["vdd"], 1.2)
        paths["wrapper"].write_text(model.wrapper(parameters | {"R0": 2.0}))
        with self.assertRaises(RecordError):
            model_records.corner_wrapper(paths, "tt")
        paths["wrapper"].unlink()
        with self.assertRaises(RecordError):
            model_records.corner_wrapper(paths, "tt")
        with self.assertRaises(RecordError):
            model_records.corner_wrapper(model_records.corner_folders(self.folder / "slow", "slow"), "slow")

    def test_record_keeps_the_other_part(self):
        output = self.folder / "records.rst"
        model_records.write_record(output, model_records.THD_PART,
                                   model_records.runs.section(model_records.THD_PART) + ["THD text.", ""])
        first = output.read_text()
        self.assertTrue(first.startswith(model_records.FIRST_LINE + "\n"))
        self.assertIn("Not recorded yet; ``make model-yield``", first)
        model_records.write_record(output, model_records.YIELD_PART,
                                   model_records.runs.section(model_records.YIELD_PART) + ["Yield text.", ""])
        model_records.write_record(output, model_records.THD_PART,
                                   model_records.runs.section(model_records.THD_PART) + ["New THD text.", ""])
        text = output.read_text()
        self.assertIn("New THD text.", text)
        self.assertIn("Yield text.", text)
        self.assertNotIn("Not recorded yet", text)
        self.assertEqual(text.count(model_records.THD_PART + "\n---"), 1)
        self.assertLess(text.index(model_records.THD_PART), text.index(model_records.YIELD_PART))


class Parts(unittest.TestCase):
    """Each part of the record from the folders of a run, with every failure listed."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        model_records.runs.stamp(self.folder, "make model-thd")

    def write(self, relative, text):
        path = self.folder / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)

    def thd_corner(self, corner, code, status=0):
        self.write(f"{corner}/model.log", "signoff exit 0\n")
        self.write(f"{corner}/model/spec/model/{corner}/command.log", "f0_error_pct = -0.06\n")
        self.write(f"{corner}/model/spec/model/{corner}/model_parameters.json", json.dumps(
            {"corner": corner, "parameters": {"PAIR_A": [-0.28] + [0.0] * 31 + [0.28]}}))
        magnitudes = [0.6, 0.1, 1.6e-5, 2.1e-6] + [1e-9] * 16
        thd = 100 * math.sqrt(sum(m * m for m in magnitudes[2:])) / 0.1
        self.write(f"{corner}/thd.log", f"row thd, met on the schematic: {thd:.6g} %\nsignoff exit 0\n")
        self.write(f"{corner}/thd/spec/thd/{corner}/command.log", f"thd_pct = {thd:.6g}\ncode = {code}\n")
        self.write(f"{corner}/thd/spec/thd/{corner}/thd_bp.log", fourier_log(magnitudes))
        self.write(f"{corner}/model_thd.log", f"{corner} 100 mV: thd 0.013 %\nexit {status}\n")
        points = [{"amplitude_mv": amplitude, "thd_pct": value, "h2_pct": value, "h3_pct": value / 100}
                  for amplitude, value in zip((20, 100, 300, 320), (0.003, 0.013, 0.5, 2.0))]
        self.write(f"{corner}/model_thd/thd.json", json.dumps({"corner": corner, "vdd": 1.2, "temp": 27.0,
                                                               "code": code, "points": points}))

    def test_thd_part(self):
        self.thd_corner("tt", 12)
        self.thd_corner("slow", 2, status=1)
        self.write("fast/model_thd.log", "model_records: the THD bench at fast failed\nexit 1\n")
        lines, failures, sweeps, checks = model_records.thd_part(self.folder, ["tt", "slow", "fast"], "thd.png")
        text = "\n".join(lines)
        self.assertEqual(sorted(sweeps), ["tt"])
        self.assertEqual(sorted(checks), ["slow", "tt"])
        self.assertEqual(sorted((run, part) for run, part, _ in failures),
                         [("fast", "model THD run"), ("fast", "model bench"), ("fast", "transistor THD bench"),
                          ("slow", "model THD run")])
        self.assertIn("the THD bench at fast failed", text)
        self.assertIn("can go to 310 mV peak at tt", text)
        self.assertIn("0.81 times", text)
        self.assertIn("Failed runs", text)

    def test_thd_part_with_a_code_that_differs(self):
        self.thd_corner("tt", 12)
        self.write("tt/model_thd/thd.json", self.folder.joinpath("tt/model_thd/thd.json").read_text()
                   .replace('"code": 12', '"code": 13'))
        failures = model_records.thd_part(self.folder, ["tt"], "thd.png")[1]
        self.assertEqual([part for _, part, _ in failures], ["model THD run"])

    def yield_run(self, batches):
        layout = {"seed": 1, "count": 4, "spread": model_records.SPREAD, "batches": {"1": [0, 1], "2": [2, 3, 4]},
                  "check": {"name": "sheet_high_wide_mim_low", "index": 4, "sheet": 285.0, "width": 0.03,
                            "mim": 1.35},
                  "wafers": [{"index": index, "sheet": 260.0, "width": 0.0, "mim": 1.5} for index in range(4)]}
        self.write("wafers.json", json.dumps(layout))
        errors = {0: -1.0, 1: 3.4, 2: 0.5, 3: math.nan, 4: -0.3}
        for name, indices in layout["batches"].items():
            if name not in batches:
                self.write(f"batch_{name}.log", "model_records: verilator build exited with 1:\nexit 1\n")
                continue
            self.write(f"batch_{name}.log", "batch done\nexit 0\n")
            result = {"batch": name, "checks": 3, "failed_checks": [["measurement_wafer3", "no peak"]]
                      if 3 in indices else [], "wafers": [wafer(index, errors[index], code=17)._asdict()
                                                         for index in indices]}
            self.write(f"batch_{name}/result.json", json.dumps(result))
        self.write("wafer.log", "row wafer_f0, met on the schematic\nsignoff exit 0\n")
        self.write("wafer/spec/wafer/sheet_high_wide_mim_low/command.log",
                   "f0_error_pct = -0.18719\ncode = 17\nphase_deg = 6.4021\nclipped = 0\nf0 = 998.13\n")

    def test_yield_part(self):
        self.yield_run(["1", "2"])
        lines, failures, wafers, figures, check, transistors = model_records.yield_part(self.folder, ["1", "2"],
                                                                                        "yield.png")
        text = "\n".join(lines)
        self.assertEqual((figures["wafers"], figures["within"], figures["unmeasured"]), (4, 2, 1))
        self.assertEqual(check.index, 4)
        self.assertEqual(transistors["code"], 17)
        self.assertEqual(sorted(run for run, _, _ in failures), ["batch 2", "wafer 3"])
        self.assertIn("2 (50.0%)", text)
        self.assertEqual(figures["beyond_limits"], 0)
        self.assertAlmostEqual(figures["loss_bound_pct"], 100 * model_records.loss_bound(2, 4))
        self.assertIn("pick the same code", text)

    def test_yield_part_with_a_failed_batch(self):
        self.yield_run(["1"])
        lines, failures, wafers, figures, check, transistors = model_records.yield_part(self.folder, ["1", "2"],
                                                                                        "yield.png")
        self.assertEqual(figures["wafers"], 2)
        self.assertIsNone(check)
        self.assertIn(("batch 2", "model", "model_records: verilator build exited with 1:"), failures)
        self.assertIn(("sheet_high_wide_mim_low", "model", "the model gave no figure for the check wafer"), failures)
        self.assertIn("Only 2 of the 4 wafers ran", "\n".join(lines))


class Benches(unittest.TestCase):
    """The two testbenches on the model at its typical defaults."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="model_records_"))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def build(self, top, sources, name, include=None):
        command = [model_records.verilator(), "--binary", "--timing", "-j", "1", "--top-module", top, "-Mdir",
                   str(self.folder / name), "-o", "sim", *(f"-I{folder}" for folder in include or ()),
                   *map(str, model_records.model_sources()), *map(str, sources)]
        done = subprocess.run(command, capture_output=True, text=True, timeout=900)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        return self.folder / name / "sim"

    def test_thd_bench(self):
        binary = self.build("model_thd_tb", [model_records.THD_TESTBENCH], "thd")
        (self.folder / "amplitudes.txt").write_text("0.02\n0.1\n")
        arguments = [str(binary), f"+amplitudes={self.folder / 'amplitudes.txt'}", "+trim=13", "+settle_periods=4"]
        done = subprocess.run(arguments, capture_output=True, text=True, timeout=300)
        self.assertEqual(done.returncode, 0, done.stderr)
        periods = model_records.parse_thd_run(done.stdout, [0.02, 0.1])
        for amplitude in (0.02, 0.1):
            result = model_records.settled_distortion(periods[amplitude])
            self.assertAlmostEqual(result["fundamental"] / amplitude, 1.0, delta=0.05)
            self.assertLess(result["thd_pct"], 0.1)
        done = subprocess.run(arguments + ["+samples=999"], capture_output=True, text=True, timeout=300)
        with self.assertRaises(RecordError):
            model_records.parse_thd_run(done.stdout, [0.02, 0.1])

    def test_yield_bench(self):
        wafers = [{"index": 7, "sheet": 260.0, "width": 0.0, "mim": 1.5},
                  {"index": 8, "sheet": 285.0, "width": 0.03, "mim": 1.35}]
        include = self.folder / "yield"
        include.mkdir()
        (include / "yield_wafers.svh").write_text(model_records.wafer_include(wafers, 7))
        binary = self.build("model_yield_tb", [model_records.TRIM_SOURCE, model_records.LOGIC_TESTBENCH,
                                               model_records.YIELD_TESTBENCH], "yield_build",
                            include=[include, model_records.TRIM_SOURCE.parent])
        done = subprocess.run([str(binary)], capture_output=True, text=True, timeout=600)
        self.assertEqual(done.returncode, 0, done.stderr)
        checks, found = model_records.parse_yield(done.stdout, wafers)
        self.assertTrue(all(passed for _, passed, _ in checks), checks)
        self.assertIn("centre_known_2", [name for name, _, _ in checks])
        self.assertEqual(found[7].code, 13)
        self.assertEqual(found[8].code, 17)
        self.assertTrue(found[7].passed and found[8].passed)


if __name__ == "__main__":
    unittest.main()
