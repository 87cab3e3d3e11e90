import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "floating_nets.py"

POLY = (5, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
METAL1 = (8, 0)

CLEAN = """* cell, extracted by Magic
.subckt cell a b vss
X0 a b vss rppd l=10u w=0.5u
X1 b a vss vss sg13_lv_nmos w=1u l=1u
Cw0 a b 1e-15
Cw1 a vss 2e-15
.ends cell
"""

# the builder runs in an interpreter with klayout, which the test process may lack
BUILDER = """
import json, sys
import klayout.db as kdb
path, shapes = sys.argv[1], json.loads(sys.argv[2])
layout = kdb.Layout()
layout.dbu = 0.001
cell = layout.create_cell("cell")
for (number, datatype), box in shapes:
    cell.shapes(layout.layer(number, datatype)).insert(kdb.DBox(*box))
layout.write(path)
"""

# rppd body from (2, 3) to (2.5, 100)
BODY = [(POLY, (2, 2.5, 2.5, 100.5)), (SALBLOCK, (1.8, 3, 2.7, 100)), (EXTBLOCK, (1.5, 2, 3, 101))]


def klayout_python():
    for candidate in (sys.executable, os.environ.get("PYTHON_EXE")):
        if candidate and shutil.which(candidate) and subprocess.run(
                [candidate, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return candidate
    return None


PYTHON = klayout_python()


class FloatingNetsCase(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="floating_nets_")
        self.addCleanup(self.folder.cleanup)
        self.netlist = Path(self.folder.name) / "cell.spice"
        self.gds = Path(self.folder.name) / "cell.gds"

    def check(self, text, *options, python=sys.executable):
        if text is not None:
            self.netlist.write_text(text)
        return subprocess.run([python, str(SCRIPT), str(self.netlist), *options],
                              capture_output=True, text=True, timeout=120)

    def with_layout(self, text, shapes):
        if PYTHON is None:
            self.fail("neither python3 nor $PYTHON_EXE can import klayout.db")
        subprocess.run([PYTHON, "-c", BUILDER, str(self.gds), json.dumps(shapes)], check=True)
        return self.check(text, "--gds", str(self.gds), "--cell", "cell", python=PYTHON)


class Netlist(FloatingNetsCase):

    def test_clean_cell_passes(self):
        result = self.check(CLEAN)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("floating_nets: 0 floating nets", result.stdout)

    def test_net_between_capacitors_fails(self):
        text = CLEAN.replace(".ends", "Cw2 net_40_2 a 3e-16\nCw3 net_40_2 vss 1e-14\n.ends")
        result = self.check(text)
        self.assertEqual(result.returncode, 1)
        self.assertIn("cell/net_40_2: net joined to nothing but capacitors", result.stdout)
        self.assertIn("floating_nets: 1 floating nets", result.stdout)

    def test_leak_resistor_is_no_connection(self):
        text = CLEAN.replace(".ends", "Cw2 ring a 3e-16\nRfloat0 ring 0 1e15\n.ends")
        result = self.check(text)
        self.assertEqual(result.returncode, 1)
        self.assertIn("cell/ring: net joined", result.stdout)

    def test_real_resistor_to_ground_connects(self):
        text = CLEAN.replace(".ends", "Cw2 tap a 3e-16\nR0 tap 0 10k\n.ends")
        self.assertEqual(self.check(text).returncode, 0)

    def test_port_with_capacitance_only_fails(self):
        text = CLEAN.replace(".subckt cell a b vss", ".subckt cell a b c vss").replace(
            ".ends", "Cw2 c vss 1e-15\n.ends")
        result = self.check(text)
        self.assertEqual(result.returncode, 1)
        self.assertIn("cell/c: port joined", result.stdout)

    def test_continuation_lines_are_read(self):
        text = CLEAN.replace("X1 b a vss vss sg13_lv_nmos w=1u l=1u",
                             "X1 b a\n+ n1 vss sg13_lv_nmos w=1u l=1u").replace(".ends", "Cw2 n1 vss 1e-15\n.ends")
        self.assertEqual(self.check(text).returncode, 0)

    def test_missing_file(self):
        result = self.check(None)
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot read", result.stderr)

    def test_empty_netlist(self):
        result = self.check("* nothing\n.subckt cell a\n.ends\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn("holds no element", result.stderr)


class ResistorBodies(FloatingNetsCase):

    def body_netlist(self, net):
        return CLEAN.replace(".ends", f"Cw2 {net} a 3e-16\nCw3 {net} vss 1e-13\nRfloat0 {net} 0 1e15\n.ends")

    def test_body_corner_is_noted(self):
        result = self.with_layout(self.body_netlist("net_2_3"), BODY)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("cell/net_2_3 is the body of a poly resistor", result.stdout)

    def test_decimal_names_are_read(self):
        shapes = [(layer, (box[0] + 0.94, box[1] + 0.63, box[2] + 0.94, box[3] + 0.63)) for layer, box in BODY]
        result = self.with_layout(self.body_netlist("net_2_94_3_63"), shapes)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_net_off_the_body_fails(self):
        result = self.with_layout(self.body_netlist("net_7_3"), BODY)
        self.assertEqual(result.returncode, 1)
        self.assertIn("cell/net_7_3: net joined", result.stdout)

    def test_salicided_poly_is_no_body(self):
        shapes = [shape for shape in BODY if shape[0] != SALBLOCK] + [(METAL1, (0, 0, 1, 1))]
        result = self.with_layout(self.body_netlist("net_2_3"), shapes)
        self.assertEqual(result.returncode, 1)

    def test_missing_cell(self):
        if PYTHON is None:
            self.fail("neither python3 nor $PYTHON_EXE can import klayout.db")
        subprocess.run([PYTHON, "-c", BUILDER, str(self.gds), json.dumps(BODY)], check=True)
        result = self.check(CLEAN, "--gds", str(self.gds), "--cell", "other", python=PYTHON)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no cell named other", result.stderr)


if __name__ == "__main__":
    unittest.main()
