import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLACEMENT = ROOT / "tests" / "cases" / "place_biquad.sch"
TOP = ROOT / "spice" / "biquad.spice"


def netlist_of(schematic, folder):
    """SPICE netlist that xschem writes for a schematic, with the project's rc file."""
    home = Path(folder) / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home))
    # exit 10 is an ERC warning for the nets that end on the symbol's pins alone
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                           "--tcl", "set undo_type memory", "-o", str(folder), "-N", "placed.spice", str(schematic)],
                          cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    if done.returncode not in (0, 10):
        raise AssertionError(f"xschem exited {done.returncode}: {done.stderr}")
    return (Path(folder) / "placed.spice").read_text()


class MacroSymbolTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if not shutil.which("xschem"):
            raise AssertionError("xschem is not on PATH")
        with tempfile.TemporaryDirectory() as folder:
            cls.netlist = netlist_of(PLACEMENT, folder)

    def test_pins_follow_the_subcircuit(self):
        subcircuit = re.search(r"(?m)^\.subckt biquad (.+)$", TOP.read_text()).group(1).split()
        instance = re.search(r"(?m)^xfilter (.+) biquad$", self.netlist).group(1).split()
        placed = ["vdd", "gnd", "ib", "in", "out", "mid", "mode2", "mode1", "mode0",
                  "code4", "code3", "code2", "code1", "code0"]
        wired = ["vdd", "vss", "ibias", "vin", "vout", "vcm", "m2", "m1", "m0", "t4", "t3", "t2", "t1", "t0"]
        self.assertEqual(subcircuit, wired)
        self.assertEqual(instance, placed)

    def test_netlist_includes_the_top_level(self):
        included = re.findall(r"(?m)^\.include (\S+)$", self.netlist)
        self.assertEqual(len(included), 1)
        self.assertEqual(Path(included[0]).resolve(), TOP.resolve())
        self.assertNotRegex(self.netlist, r"(?m)^\.subckt biquad")


if __name__ == "__main__":
    unittest.main()
