import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from io import StringIO
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
os.chdir(ROOT)

import harness  # noqa: E402
from harness import BenchError  # noqa: E402

TINY_DECK = """tiny
.temp {temp}
v1 a 0 1
r1 a 0 1k
.control
op
print v(a)
{extra}
.endc
.end
"""


def corner(folder, temp=27.0):
    return harness.Corner("tt", Path(folder) / "header.spice", Path(folder) / "cells.spice", Path(folder), 1.2, temp)


class Deck(unittest.TestCase):
    def test_reading_conditions_follow_the_header(self):
        text = harness.deck("title", corner("/tmp"), "bp", 13, ["vsignal sig mid dc 0 ac 1"], read_conditions=True)
        lines = text.splitlines()
        self.assertEqual(lines[0], "title")
        header = lines.index('.include "/tmp/header.spice"')
        self.assertLess(header, lines.index(".temp 27"))
        self.assertLess(lines.index(".param vdd=1.2"), lines.index(f'.include "{harness.DESIGN}"'))
        self.assertIn(".param code=13 mode=1", lines)
        self.assertEqual(lines[-1], ".end")

    def test_plain_deck_keeps_corner_conditions(self):
        text = harness.deck("title", corner("/tmp"), "ap", 0, [])
        self.assertNotIn(".temp", text)
        self.assertNotIn(".param vdd", text)
        self.assertIn(".param code=0 mode=4", text)

    def test_rejects_bad_mode_or_code(self):
        for mode, code in (("notch", 13), ("bp", 32), ("bp", -1), ("bp", 13.0)):
            with self.subTest(mode=mode, code=code), self.assertRaises(BenchError):
                harness.deck("title", corner("/tmp"), mode, code, [])


class Errors(unittest.TestCase):
    def test_flags_failures(self):
        for line in ("Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small; time = 1e-3",
                     "meas tran xyz avg v(a) from=1 to=2 failed!", "vout_avg = failed",
                     "Error on line 12 :", "ERROR: simulation(s) aborted",
                     "Warning from checkvalid: vector nowhere is not available or has zero length."):
            with self.subTest(line=line):
                self.assertTrue(harness.errors(f"Circuit: x\n{line}\nDone\n"))

    def test_clean_log(self):
        log = "Circuit: x\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nv(a) = 1.0\nNo. of Data Rows : 1\n"
        self.assertEqual(harness.errors(log), [])


class CheckSupply(unittest.TestCase):
    def test_reads_the_supply(self):
        harness.check_supply("Circuit: x\nv(vdd) = 1.2000000000e+00\n", 1.2)

    def test_other_or_missing_supply(self):
        for log in ("v(vdd) = 1.3200000000e+00\n", "v(vin) = 1.2\n", "v(vdd) = garbled\n"):
            with self.subTest(log=log), self.assertRaises(BenchError):
                harness.check_supply(log, 1.2)


class ReadTable(unittest.TestCase):
    def test_reads_and_checks(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "data.txt"
            path.write_text(" 1.0 2.0 3.0\n 2.0 4.0 6.0\n")
            self.assertEqual(harness.read_table(path, 3).shape, (2, 3))
            with self.assertRaises(BenchError):
                harness.read_table(path, 5)
            path.write_text(" 1.0 nan 3.0\n")
            with self.assertRaises(BenchError):
                harness.read_table(path, 3)
            path.write_text("garbled text\n")
            with self.assertRaises(BenchError):
                harness.read_table(path, 3)
            path.write_text("")
            with self.assertRaises(BenchError):
                harness.read_table(path, 3)
            with self.assertRaises(BenchError):
                harness.read_table(Path(folder) / "absent.txt", 3)


class PrintFigures(unittest.TestCase):
    def test_prints_names_and_values(self):
        output = StringIO()
        with redirect_stdout(output):
            harness.print_figures({"max_error": 0.0125, "code": 13})
        self.assertEqual(output.getvalue(), "max_error = 0.0125\ncode = 13\n")

    def test_nothing_printed_when_one_is_bad(self):
        for figures in ({"q": 1.0, "f0": math.nan}, {"q": 1.0, "f0": None}, {"Bad Name": 1.0}):
            output = StringIO()
            with self.subTest(figures=figures), redirect_stdout(output), self.assertRaises(BenchError):
                harness.print_figures(figures)
            self.assertEqual(output.getvalue(), "")


class Environment(unittest.TestCase):
    def test_reads_a_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("header.spice", "cells.spice"):
                (Path(folder) / name).write_text("* empty\n")
            environment = {"SIGNOFF_CORNER": "slow", "SIGNOFF_HEADER": f"{folder}/header.spice",
                           "SIGNOFF_NETLIST": f"{folder}/cells.spice", "SIGNOFF_DIR": folder,
                           "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-20"}
            found = harness.corner_from_environment(environment)
            self.assertEqual((found.name, found.vdd, found.temp), ("slow", 1.08, -20.0))
            for name, value in (("SIGNOFF_VDD", "one"), ("SIGNOFF_HEADER", f"{folder}/absent.spice"), ("SIGNOFF_DIR", "")):
                with self.subTest(name=name), self.assertRaises(BenchError):
                    harness.corner_from_environment(environment | {name: value})


class RunNgspice(unittest.TestCase):
    def test_good_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            log = harness.run_ngspice(corner(folder), "tiny", TINY_DECK.format(temp=27, extra=""))
            self.assertIn("v(a) = 1", log)
            self.assertTrue((Path(folder) / "tiny.log").is_file())

    def test_failure_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                harness.run_ngspice(corner(folder), "tiny", TINY_DECK.format(temp=27, extra="print v(nowhere)"))

    def test_other_temperature_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                harness.run_ngspice(corner(folder), "tiny", TINY_DECK.format(temp=85, extra=""))
            harness.run_ngspice(corner(folder), "tiny", TINY_DECK.format(temp=85, extra=""), temperature=85)

    def test_no_analysis_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                harness.run_ngspice(corner(folder), "tiny", "tiny\nv1 a 0 1\nr1 a 0 1k\n.end\n")


if __name__ == "__main__":
    unittest.main()
