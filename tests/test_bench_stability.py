import math
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
os.chdir(ROOT)

import harness  # noqa: E402
import measure  # noqa: E402
import stability  # noqa: E402
from harness import BenchError  # noqa: E402

GAIN = 1e4
BANDWIDTH = 100e3
SECOND_POLES = {1: 1e12, 2: 100e3, 3: 300e3, 4: 30e3}

# every loop is a ddcc amplifier with two poles, so each margin is known
AMPLIFIER = f"""* two-pole amplifier in the ports of the ddcc
.subckt ddcc y1 y2 y3 x xs z cc ib ibx vdd vss second=1e12
gy1 0 a y1 0 1u
gy2 a 0 y2 0 1u
gy3 0 a y3 0 1u
gxs a 0 xs 0 1u
rin a 0 {GAIN / 1e-6:g}
cin a 0 {1e-6 / (2 * math.pi * BANDWIDTH):.6g}
esecond b 0 a 0 1
rsecond b c 1k
csecond c 0 {{1/(6.2831853*1k*second)}}
eout x 0 c 0 1
rz z 0 1meg
.ends ddcc
"""

BIQUAD = """* small circuit with the ports and instance names of the biquad
.subckt biquad vdd vss ibias vin vout vcm m2 m1 m0 t4 t3 t2 t1 t0
rbias ibias vss 100k
xddcc4 vin vss vss vcm vcm z4 cc4 ib4 ibx4 vdd vss ddcc second={second4}
xddcc1 vin vcm vcm x1 x1 z1 cc1 ib1 ibx1 vdd vss ddcc second={second1}
rload1 x1 vcm 8meg
xddcc2 x1 vcm vcm x2
+ x2 z2 cc2 ib2 ibx2 vdd vss ddcc
+ second={second2}
rload2 x2 vcm 8meg
xddcc3 x2 vcm vcm vout vout z3 cc3 ib3 ibx3 vdd vss ddcc second={second3}
.ends biquad
"""


def expected_margin(second):
    first = BANDWIDTH / GAIN

    def excess(frequency):
        return GAIN / math.hypot(1, frequency / first) / math.hypot(1, frequency / second) - 1

    low, high = first, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def biquad_text():
    return BIQUAD.format(**{f"second{index}": f"{value:g}" for index, value in SECOND_POLES.items()})


class BreakLoop(unittest.TestCase):
    def test_only_the_fifth_node_of_one_instance_changes(self):
        text = stability.break_loop(biquad_text(), 2)
        lines = text.splitlines()
        self.assertIn("xddcc2 x1 vcm vcm x2 loop_break z2 cc2 ib2 ibx2 vdd vss ddcc second=100000", lines)
        self.assertIn("xddcc1 vin vcm vcm x1 x1 z1 cc1 ib1 ibx1 vdd vss ddcc second=1e+12", lines)
        self.assertIn("lloop x2 loop_break 1meg", lines)
        self.assertIn("eloop_x loop_x 0 x2 0 1", lines)
        self.assertLess(lines.index("vloop loop_inject 0 dc 0 ac 1"), lines.index(".ends biquad"))

    def test_port_as_x(self):
        self.assertIn("lloop vout loop_break 1meg", stability.break_loop(biquad_text(), 3).splitlines())

    def test_missing_or_repeated_instance(self):
        with self.assertRaises(BenchError):
            stability.break_loop(biquad_text(), 5)
        with self.assertRaises(BenchError):
            stability.break_loop(biquad_text().replace("xddcc3 ", "xddcc1 "), 1)

    def test_instance_outside_the_top_cell(self):
        text = biquad_text().replace("xddcc4 vin", "xother vin") + ".subckt other a\nxddcc4 a a a a a a a a a a a ddcc\n.ends\n"
        with self.assertRaises(BenchError):
            stability.break_loop(text, 4)

    def test_too_few_nodes(self):
        with self.assertRaises(BenchError):
            stability.break_loop(biquad_text().replace("xddcc3 x2 vcm vcm vout vout z3 cc3 ib3 ibx3 vdd vss ddcc", "xddcc3 x2 vcm ddcc"), 3)

    def test_name_clash(self):
        with self.assertRaises(BenchError):
            stability.break_loop(biquad_text().replace("rload1 x1", "rload1 loop_break"), 1)

    def test_top_cell_without_ends(self):
        with self.assertRaises(BenchError):
            stability.break_loop(biquad_text().replace(".ends biquad", ""), 1)


class LoopGain(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        (self.folder / "header.spice").write_text(".temp 27\n.param vdd=1.2\n")
        (self.folder / "cells.spice").write_text(AMPLIFIER)
        self.corner = harness.Corner("tt", self.folder / "header.spice", self.folder / "cells.spice", self.folder,
                                     1.2, 27.0)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_margins_of_known_amplifiers(self):
        for index, second in SECOND_POLES.items():
            with self.subTest(loop=index):
                frequency, gain = stability.loop_gain(self.corner, index, biquad_text())
                self.assertAlmostEqual(measure.phase_margin(frequency, gain), expected_margin(second), delta=0.5)

    def test_deck_runs_at_the_code_asked_for(self):
        for code in (0, 31):
            stability.loop_gain(self.corner, 2, biquad_text(), code)
            deck = (self.folder / f"loop2_code{code}.sp").read_text()
            self.assertIn(f".param code={code} ", deck)
            self.assertNotIn(".param code=13 ", deck)


if __name__ == "__main__":
    unittest.main()
