import importlib
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "xschem"))

TYPED = ("trim_res", "z_lowpass")


class TypedSchematics(unittest.TestCase):
    def test_committed_schematic_is_the_script_output(self):
        for name in TYPED:
            with self.subTest(cell=name), tempfile.TemporaryDirectory() as folder:
                module = importlib.import_module(name)
                output = Path(folder) / f"{name}.sch"
                getattr(module, name)().write(output)
                committed = ROOT / "xschem" / f"{name}.sch"
                self.assertEqual(output.read_text(), committed.read_text(),
                                 f"{committed} differs from what xschem/{name}.py types out")

    def test_a_changed_value_shows(self):
        module = importlib.import_module("z_lowpass")
        saved = module.CFIX
        try:
            module.CFIX = 2 * saved
            with tempfile.TemporaryDirectory() as folder:
                output = Path(folder) / "z_lowpass.sch"
                module.z_lowpass().write(output)
                self.assertNotEqual(output.read_text(), (ROOT / "xschem" / "z_lowpass.sch").read_text())
        finally:
            module.CFIX = saved


if __name__ == "__main__":
    unittest.main()
