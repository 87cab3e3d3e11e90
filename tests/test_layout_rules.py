import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "layout_rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)

# substrate tie at the origin, 1 um square
TIE = [
    (ACTIV, (0, 0, 1, 1)),
    (PSD, (-0.1, -0.1, 1.1, 1.1)),
    (CONT, (0.42, 0.42, 0.58, 0.58)),
    (METAL1, (0.3, 0.3, 0.7, 0.7)),
]

# the test process may lack klayout, so cases are written by the same interpreter that runs the check
BUILDER = """
import json, sys
import klayout.db as kdb
path, cell_name, shapes = sys.argv[1], sys.argv[2], json.loads(sys.argv[3])
layout = kdb.Layout()
layout.dbu = 0.001
cell = layout.create_cell(cell_name)
for (number, datatype), box in shapes:
    cell.shapes(layout.layer(number, datatype)).insert(kdb.DBox(*box))
layout.write(path)
"""


def has_klayout(python):
    return subprocess.run([python, "-c", "import klayout.db"], capture_output=True).returncode == 0


def klayout_python():
    for candidate in (sys.executable, os.environ.get("PYTHON_EXE")):
        if candidate and shutil.which(candidate) and has_klayout(candidate):
            return candidate
    return None


PYTHON = klayout_python()


def nplus_at(gap):
    return [(ACTIV, (1 + gap, 0, 2 + gap, 1))]


def line_pair(layer, width, run, space):
    return [(layer, (0, 0, run, width)), (layer, (0, width + space, run, 2 * width + space))]


class LayoutRulesCase(unittest.TestCase):

    def setUp(self):
        if PYTHON is None:
            self.fail("neither python3 nor $PYTHON_EXE can import klayout.db")
        self.folder = tempfile.TemporaryDirectory(prefix="layout_rules_")
        self.addCleanup(self.folder.cleanup)
        self.gds = Path(self.folder.name) / "case.gds"

    def check(self, shapes=None, cell="TOP"):
        if shapes is not None:
            subprocess.run([PYTHON, "-c", BUILDER, str(self.gds), "TOP", json.dumps(shapes)], check=True)
        return subprocess.run([PYTHON, str(SCRIPT), str(self.gds), cell],
                              capture_output=True, text=True, timeout=120)

    def assertViolations(self, result, rules):
        lines = result.stdout.splitlines()
        found = [line.split()[0] for line in lines if not line.startswith("layout_rules:")]
        self.assertEqual(found, rules, result.stdout + result.stderr)
        self.assertEqual(lines[-1], f"layout_rules: {len(rules)} violations")
        self.assertEqual(result.returncode, 1 if rules else 0)


class TieDistance(LayoutRulesCase):

    def test_nplus_25um_from_tie_fails(self):
        result = self.check(TIE + nplus_at(25))
        self.assertViolations(result, ["LU.b"])
        self.assertIn("(26.000, 0.000)-(27.000, 1.000)", result.stdout)

    def test_nplus_15um_from_tie_passes(self):
        self.assertViolations(self.check(TIE + nplus_at(15)), [])

    def test_nplus_in_nwell_is_not_checked(self):
        shapes = TIE + nplus_at(25) + [(NWELL, (24, -1, 29, 2))]
        self.assertViolations(self.check(shapes), [])

    def test_tie_without_contact_does_not_count(self):
        shapes = [shape for shape in TIE if shape[0] != CONT] + nplus_at(15)
        self.assertViolations(self.check(shapes), ["LU.b"])

    def test_only_far_part_of_long_nplus_is_reported(self):
        shapes = TIE + [(ACTIV, (5, 0, 35, 1))]
        result = self.check(shapes)
        self.assertViolations(result, ["LU.b"])
        self.assertIn("-(35.000, 1.000)", result.stdout)


class WideLineSpacing(LayoutRulesCase):

    def test_metal1_too_close(self):
        result = self.check(line_pair(METAL1, 0.5, 2, 0.20))
        self.assertViolations(result, ["M1.e"])
        self.assertIn("Metal1 at (1.000, 0.600): space 0.200 um", result.stdout)

    def test_metal1_spaced(self):
        self.assertViolations(self.check(line_pair(METAL1, 0.5, 2, 0.23)), [])

    def test_metal1_short_run_passes(self):
        self.assertViolations(self.check(line_pair(METAL1, 0.5, 0.8, 0.20)), [])

    def test_metal1_narrow_lines_pass(self):
        self.assertViolations(self.check(line_pair(METAL1, 0.2, 2, 0.2)), [])

    def test_metal1_narrow_beside_wide_fails(self):
        shapes = [(METAL1, (0, 0, 2, 0.5)), (METAL1, (0, 0.7, 2, 0.9))]
        self.assertViolations(self.check(shapes), ["M1.e"])

    def test_metal3_too_close(self):
        result = self.check(line_pair(METAL3, 0.5, 2, 0.22))
        self.assertViolations(result, ["Mn.e"])
        self.assertIn("Metal3", result.stdout)
        self.assertIn("space 0.220 um", result.stdout)

    def test_metal3_spaced(self):
        self.assertViolations(self.check(line_pair(METAL3, 0.5, 2, 0.25)), [])

    def test_metal2_very_wide_too_close(self):
        result = self.check(line_pair(METAL2, 11, 12, 0.5))
        self.assertViolations(result, ["Mn.f"])
        self.assertIn("Metal2", result.stdout)
        self.assertIn("space 0.500 um", result.stdout)

    def test_metal2_very_wide_spaced(self):
        self.assertViolations(self.check(line_pair(METAL2, 11, 12, 0.65)), [])

    def test_topmetal2_too_close(self):
        result = self.check(line_pair(TOPMETAL2, 6, 60, 4))
        self.assertViolations(result, ["TM2.bR"])
        self.assertIn("space 4.000 um", result.stdout)

    def test_topmetal2_spaced(self):
        self.assertViolations(self.check(line_pair(TOPMETAL2, 6, 60, 5)), [])


class BadInput(LayoutRulesCase):

    def test_missing_file(self):
        result = self.check()
        self.assertEqual(result.returncode, 1)
        self.assertIn("no such file", result.stderr)

    def test_garbled_file(self):
        self.gds.write_bytes(b"\x00\x06\x00\x02garbled" + bytes(range(256)))
        result = self.check()
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot read", result.stderr)

    def test_missing_cell(self):
        result = self.check(TIE, cell="BIQUAD")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no cell named BIQUAD", result.stderr)

    def test_unused_layers_are_noted(self):
        result = self.check(line_pair(METAL1, 0.2, 2, 0.2))
        self.assertIn("note: no shapes on TopMetal2 (134/0)", result.stdout)


if __name__ == "__main__":
    unittest.main()
