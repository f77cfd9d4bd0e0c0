import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from potlock import compare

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

    def netlists(self, project):
        """The compiler's reset_stack with the unit and dummy it tiles."""
        outputs = []
        for cell in ("reset_stack", "dac_unit", "dac_dummy"):
            output = self.folder / f"{cell}.spice"
            result = run([sys.executable, "-m", "potlock.netlist", str(output), cell], project)
            self.assertEqual(result.returncode, 0, f"netlister failed:\n{result.stderr}")
            outputs.append(output)
        return outputs

    def compared(self, project):
        return compare.compare(REFERENCE, self.netlists(project), "reset_stack", self.folder / "netgen")

    def patched_copy(self, patch):
        project = self.folder / "project"
        for part in ("potlock", "design"):
            shutil.copytree(ROOT / part, project / part, ignore=shutil.ignore_patterns("__pycache__"))
        result = run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                      "-i", str(CASES / patch)], project)
        self.assertEqual(result.returncode, 0, f"{patch} does not apply:\n{result.stdout}{result.stderr}")
        return project

    def test_compiler_matches_reference(self):
        self.assertEqual(self.compared(ROOT), (True, []))

    def test_swapped_weights_caught(self):
        matched, differences = self.compared(self.patched_copy("dac_swapped_weights.patch"))
        self.assertFalse(matched)
        self.assertTrue(any("code3" in line for line in differences), differences)
        self.assertTrue(any("code4" in line for line in differences), differences)

    def test_dropped_dummy_caught(self):
        matched, differences = self.compared(self.patched_copy("dac_dropped_dummy.patch"))
        self.assertFalse(matched)
        self.assertIn("final result: Top level cell failed pin matching.", differences)


if __name__ == "__main__":
    unittest.main()
