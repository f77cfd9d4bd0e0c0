import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from potlock.compare import compare

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REFERENCE = CASES / "reset_stack_reference.spice"

# Bytecode stays out of the tree, and the netlister imports only the copy it runs in.
ENVIRONMENT = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
ENVIRONMENT["PYTHONDONTWRITEBYTECODE"] = "1"


def run(command, folder):
    return subprocess.run(command, cwd=folder, env=ENVIRONMENT, capture_output=True, text=True)


class DacReferenceTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def netlist(self, project):
        output = self.folder / "reset_stack.spice"
        result = run([sys.executable, "-m", "potlock.netlist", str(output), "reset_stack"], project)
        self.assertEqual(result.returncode, 0, f"netlister failed:\n{result.stderr}")
        return output

    def patched_copy(self, patch):
        project = self.folder / "project"
        for part in ("potlock", "design"):
            shutil.copytree(ROOT / part, project / part, ignore=shutil.ignore_patterns("__pycache__"))
        result = run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                      "-i", str(CASES / patch)], project)
        self.assertEqual(result.returncode, 0, f"{patch} does not apply:\n{result.stdout}{result.stderr}")
        return project

    def test_compiler_matches_reference(self):
        self.assertEqual(compare(REFERENCE, self.netlist(ROOT), "reset_stack"), [])

    def test_swapped_weights_caught(self):
        differences = compare(REFERENCE, self.netlist(self.patched_copy("dac_swapped_weights.patch")), "reset_stack")
        self.assertEqual(differences, ["code3: 4 connections to dac_unit pin 2 in the first, 8 in the second",
                                       "code4: 8 connections to dac_unit pin 2 in the first, 4 in the second"])

    def test_dropped_dummy_caught(self):
        differences = compare(REFERENCE, self.netlist(self.patched_copy("dac_dropped_dummy.patch")), "reset_stack")
        self.assertEqual(differences, ["dac_dummy: 8 instances against 7"])


if __name__ == "__main__":
    unittest.main()
