import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class FlowScriptFailures(unittest.TestCase):
    """The script runs from a copy of flow/ with stand-ins for make and the kit."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        base = Path(self.folder.name)
        self.project = base / "project"
        shutil.copytree(ROOT / "flow", self.project / "flow")

        self.flow_home = base / "orfs"
        libs = self.flow_home / "platforms" / "ihp-sg13g2" / "lib"
        libs.mkdir(parents=True)
        (self.flow_home / "Makefile").write_text("all:\n")
        for corner in ("slow_1p08V_125C", "fast_1p32V_m40C"):
            (libs / f"sg13g2_stdcell_{corner}.lib").write_text("library (stand_in) {}\n")

        self.tools = base / "bin"
        self.tools.mkdir()

    def stand_in(self, name, status):
        path = self.tools / name
        path.write_text(f"#!/bin/sh\nexit {status}\n")
        path.chmod(0o755)

    def run_script(self, flow_home):
        environment = dict(os.environ)
        environment["PATH"] = f"{self.tools}{os.pathsep}{environment['PATH']}"
        environment["FLOW_HOME"] = str(flow_home)
        return subprocess.run(
            [str(self.project / "flow" / "trim_calc.sh")],
            cwd=self.project,
            env=environment,
            capture_output=True,
            text=True,
            timeout=60,
        )

    def assert_failed(self, result, reason):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(reason, result.stderr)

    def test_missing_flow_fails(self):
        self.stand_in("openroad", 0)
        self.assert_failed(self.run_script(self.project / "nokit"), "FLOW_HOME")

    def test_failing_flow_fails(self):
        self.stand_in("make", 2)
        self.stand_in("openroad", 0)
        self.assert_failed(self.run_script(self.flow_home), "the flow failed")

    def test_flow_without_results_fails(self):
        self.stand_in("make", 0)
        self.stand_in("openroad", 0)
        result = self.run_script(self.flow_home)
        self.assert_failed(result, "6_final.odb")
        self.assertTrue((self.project / "build" / "flow" / "flow.log").exists())


if __name__ == "__main__":
    unittest.main()
