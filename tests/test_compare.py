import contextlib
import io
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from potlock import compare

UNITS = """\
.subckt unit top code bias vss
Xswitch top code mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xsource mid bias vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1
.ends unit
.subckt edge vss
Xswitch vss vss mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xsource mid vss vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1
.ends edge
"""

STACK = UNITS + """\
.subckt stack tail code0 code1 bias vss
Xunit0 tail code0 bias vss unit
Xunit1 tail code1 bias vss unit
Xunit2 tail code1 bias vss unit
Xleft vss edge
Xright vss edge
.ends stack
"""

# inner nets renamed, lines reordered, a continuation line, upper-case cards
STACK_RENAMED = """\
* the same stack written another way
.SUBCKT edge vss
XM2 inner vss vss vss sg13_lv_nmos
+ w=0.3u l=0.3u ng=1 m=1
XM1 vss vss inner vss sg13_lv_nmos w=0.3e-6 l=0.13u ng=1 m=1
.ENDS
.SUBCKT unit top code bias vss
XM1 top code inner vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM2 inner bias vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1
.ENDS
.SUBCKT stack tail code0 code1 bias vss
Xb tail code1 bias vss unit
Xd vss edge
Xa tail code1 bias vss unit
Xc tail code0 bias vss unit
Xe vss edge
.ENDS
"""


class Comparison(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name)

    def write(self, name, text):
        path = self.path / name
        path.write_text(text)
        return path

    def compared(self, first, second, cell="stack"):
        return compare.compare(self.write("first.spice", first), [self.write("second.spice", second)], cell,
                               self.path / "run")

    def assertDiffers(self, first, second, *words):
        for a, b in ((first, second), (second, first)):
            matched, differences = self.compared(a, b)
            self.assertFalse(matched)
            for word in words:
                self.assertTrue(any(word in line for line in differences), f"{word!r} not in {differences}")

    def test_renamed_and_reordered_pass(self):
        self.assertEqual(self.compared(STACK, STACK_RENAMED), (True, []))
        self.assertEqual(self.compared(STACK_RENAMED, STACK), (True, []))

    def test_unit_moved_to_another_code_fails(self):
        self.assertDiffers(STACK, STACK.replace("Xunit2 tail code1", "Xunit2 tail code0"), "final result")

    def test_missing_dummy_fails(self):
        self.assertDiffers(STACK, STACK.replace("Xright vss edge\n", ""), "final result")

    def test_instance_with_too_few_nets_fails(self):
        self.assertDiffers(STACK, STACK.replace("Xunit1 tail code1 bias vss unit", "Xunit1 tail code1 bias unit"),
                           "final result")

    def test_parameter_given_twice_fails(self):
        twice = STACK.replace("Xsource mid bias vss vss sg13_lv_nmos w=0.3u l=0.3u",
                              "Xsource mid bias vss vss sg13_lv_nmos w=0.3u l=0.3u w=0.6u")
        self.assertDiffers(STACK, twice, "property error")

    def test_subckt_parameters_are_not_ports(self):
        with_parameters = STACK.replace(".subckt stack tail code0 code1 bias vss",
                                        ".subckt stack tail code0 code1 bias vss params: width=1")
        self.assertEqual(self.compared(STACK, with_parameters), (True, []))
        self.assertEqual(self.compared(with_parameters, STACK), (True, []))

    def test_width_just_past_one_percent_fails(self):
        self.assertDiffers(STACK, STACK.replace("w=0.3u l=0.3u", "w=0.3031u l=0.3u"), "property error")
        self.assertEqual(self.compared(STACK, STACK.replace("w=0.3u l=0.3u", "w=0.3029u l=0.3u"))[0], True)

    def test_length_just_past_one_percent_fails(self):
        self.assertDiffers(STACK, STACK.replace("w=0.3u l=0.13u", "w=0.3u l=0.1314u"), "property error")

    def test_swapped_wiring_names_the_nets(self):
        swapped = STACK.replace("Xunit0 tail code0", "Xunit0 tail code1").replace(
            "Xunit1 tail code1", "Xunit1 tail code0").replace("Xunit2 tail code1", "Xunit2 tail code0")
        self.assertDiffers(STACK, swapped, "code0", "code1", "final result")

    def test_missing_and_garbled_files_are_not_compared(self):
        garbled = self.write("garbled.spice", "\x00\x01 not a netlist")
        binary = self.path / "binary.spice"
        binary.write_bytes(b"\xff\xfe\x00")
        for path in (self.path / "none.spice", garbled, binary):
            with self.assertRaises(compare.CompareError, msg=path.name):
                compare.compare(path, [self.write("second.spice", STACK)], "stack", self.path / "run")
            with self.assertRaises(compare.CompareError, msg=path.name):
                compare.compare(self.write("first.spice", STACK), [path], "stack", self.path / "run")

    def test_cell_missing_from_one_side_is_not_compared(self):
        with self.assertRaises(compare.CompareError):
            self.compared(STACK, STACK.replace("stack", "other"))


class Report(unittest.TestCase):
    MATCHED = "Netlists match uniquely.\nFinal result: Circuits match uniquely.\n"

    def test_unique_match(self):
        self.assertEqual(compare.judge(self.MATCHED), (True, []))

    def test_property_errors_fail_a_match(self):
        matched, differences = compare.judge(self.MATCHED + "The following cells had property errors:\n stack\n")
        self.assertFalse(matched)
        self.assertIn("final result: Circuits match uniquely.", differences)

    def test_last_final_result_decides_in_either_order(self):
        failed = "Final result: Top level cell failed pin matching.\n"
        self.assertFalse(compare.judge(self.MATCHED + failed)[0])
        self.assertTrue(compare.judge(failed + self.MATCHED)[0])

    def test_report_without_a_final_result_is_not_compared(self):
        for text in ("", "Netlists match uniquely.\n", "garbled \x00 text"):
            with self.assertRaises(compare.CompareError):
                compare.judge(text)


class CommandLine(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name)
        self.first = self.path / "first.spice"
        self.first.write_text(STACK)

    def main(self, second_text, **environment):
        second = self.path / "second.spice"
        second.write_text(second_text)
        out, err = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(out), \
                contextlib.redirect_stderr(err):
            status = compare.main([str(self.first), "stack", str(second), "--folder", str(self.path / "run")])
        return status, out.getvalue(), err.getvalue()

    def test_match_exits_zero(self):
        status, out, _ = self.main(STACK_RENAMED)
        self.assertEqual(status, 0)
        self.assertIn("stack PASS", out)

    def test_difference_exits_one(self):
        status, out, _ = self.main(STACK.replace("Xright vss edge\n", ""))
        self.assertEqual(status, compare.DIFFERENT)
        self.assertIn("stack FAIL", out)

    def test_missing_netgen_exits_two(self):
        status, out, err = self.main(STACK, PATH=str(self.path))
        self.assertEqual(status, compare.NOT_COMPARED)
        self.assertIn("netgen is not on PATH", err)
        self.assertIn("not compared", out)

    def fake_netgen(self, script):
        """A PATH whose netgen is the given shell script."""
        fake = self.path / "bin" / "netgen"
        fake.parent.mkdir()
        fake.write_text(f"#!/bin/sh\n{script}\n")
        fake.chmod(0o755)
        return f"{fake.parent}:{os.environ['PATH']}"

    def test_failing_netgen_exits_two(self):
        status, _, err = self.main(STACK, PATH=self.fake_netgen("echo broken >&2\nexit 3"))
        self.assertEqual(status, compare.NOT_COMPARED)
        self.assertIn("netgen exited 3", err)

    def test_netgen_without_a_report_exits_two(self):
        status, _, err = self.main(STACK, PATH=self.fake_netgen("exit 0"))
        self.assertEqual(status, compare.NOT_COMPARED)
        self.assertIn("wrote no report", err)

    def test_old_report_is_never_read(self):
        self.assertEqual(self.main(STACK_RENAMED)[0], 0)
        status, _, err = self.main(STACK, PATH=self.fake_netgen("exit 0"))
        self.assertEqual(status, compare.NOT_COMPARED)
        self.assertIn("wrote no report", err)

    def test_setup_errors_exit_two(self):
        broken = self.path / "broken.tcl"
        broken.write_text("set cells1 [cells list -all -circuit1]\nnosuchcommand\n")
        with mock.patch.object(compare, "SETUP", broken):
            status, _, err = self.main(STACK)
        self.assertEqual(status, compare.NOT_COMPARED)
        self.assertIn("could not read", err)


if __name__ == "__main__":
    unittest.main()
