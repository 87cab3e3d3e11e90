import cmath
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
os.chdir(ROOT)

import model  # noqa: E402

SCALED = """`timescale 1ns / 1ps
module biquad_rnm_scaled #(parameter real STEP_NS = 10.0) (
    input real vdd, input real vss, input real ibias, input real vin, output real vout, output real vcm,
    input logic [2:0] mode, input logic [4:0] trim);
  biquad_rnm #(.RPPD_SCALE(1.1), .STEP_NS(STEP_NS)) core (.*);
endmodule
"""


class ModelInVerilator(unittest.TestCase):
    """The model at its typical defaults, run by model_tb for a few tones."""

    @classmethod
    def setUpClass(cls):
        cls.verilator = shutil.which("verilator")
        if not cls.verilator:
            raise AssertionError("verilator must be on PATH")
        cls.folder = Path(tempfile.mkdtemp(prefix="model_sim_"))
        (cls.folder / "biquad_rnm_scaled.sv").write_text(SCALED)
        cls.binaries = {}
        for top in ("biquad_rnm", "biquad_rnm_scaled"):
            build = cls.folder / top
            done = subprocess.run([cls.verilator, "--binary", "--timing", "-j", "1", "--top-module", "model_tb",
                                   f"+define+MODEL_TOP={top}", "-Mdir", str(build), "-o", "model_sim",
                                   *map(str, model.model_sources()), str(cls.folder / "biquad_rnm_scaled.sv"),
                                   str(model.TESTBENCH)], capture_output=True, text=True, timeout=600)
            if done.returncode != 0:
                raise AssertionError(done.stdout + done.stderr)
            cls.binaries[top] = build / "model_sim"

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def tones(self, frequencies, mode=1, code=13, top="biquad_rnm"):
        path = self.folder / "tones.txt"
        path.write_text("".join(f"{frequency!r}\n" for frequency in frequencies))
        done = subprocess.run([str(self.binaries[top]), f"+tones={path}", f"+mode={mode}", f"+trim={code}",
                               "+settle_ms=2.5", "+first_settle_ms=4", "+window_ms=1"],
                              capture_output=True, text=True, timeout=300)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        return model.parse_tones(done.stdout, frequencies)[1]

    def test_band_pass_peaks_near_1_khz(self):
        low, centre, high = self.tones([620.0, 1000.0, 1620.0])
        self.assertAlmostEqual(abs(centre), 0.99, delta=0.03)
        self.assertLess(abs(math.degrees(cmath.phase(centre))), 5.0)
        for edge in (low, high):
            self.assertAlmostEqual(abs(edge) / abs(centre), 1 / math.sqrt(2), delta=0.03)
        self.assertGreater(cmath.phase(low), 0.5)
        self.assertLess(cmath.phase(high), -0.5)

    def test_low_pass_passes_low_frequencies(self):
        (ratio,) = self.tones([50.0], mode=0)
        self.assertAlmostEqual(abs(ratio), 1.0, delta=0.01)
        (ratio,) = self.tones([50.0], mode=2)
        self.assertLess(abs(ratio), 0.01)

    def test_a_larger_code_or_sheet_lowers_the_centre(self):
        phases = [cmath.phase(self.tones([1000.0], code=code)[0]) for code in (0, 13, 31)]
        self.assertGreater(phases[0], phases[1] + 0.1)
        self.assertGreater(phases[1], phases[2] + 0.1)
        scaled = cmath.phase(self.tones([1000.0], top="biquad_rnm_scaled")[0])
        self.assertLess(scaled, phases[1] - 0.1)


if __name__ == "__main__":
    unittest.main()
