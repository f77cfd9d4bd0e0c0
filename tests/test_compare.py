import tempfile
import unittest
from pathlib import Path

from potlock.compare import CompareError, compare

STACK = """\
.subckt stack in reset code0 code1 vauto vss
Xreset in reset tail vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xunit0 tail code0 vauto vss dac_unit
Xunit1 tail code1 vauto vss dac_unit
Xunit2 tail code1 vauto vss dac_unit
Xedge vss dac_dummy
.ends stack
"""

# inner net renamed, lines reordered, a continuation line, upper-case cards
STACK_RENAMED = """\
* the same stack written another way
.SUBCKT stack in reset code0 code1 vauto vss
Xb tail_net code1 vauto vss dac_unit
Xd vss dac_dummy
Xa tail_net code1 vauto vss dac_unit
XM1 in reset tail_net vss sg13_lv_nmos
+ w=2e-6 l=0.13u ng=1.0 m=1
Xc tail_net code0 vauto vss dac_unit
.ENDS
"""

# two branches of unequal size, each switching its own inner net onto vss
BRANCHES = """\
.subckt branches in a b vss
Xleft in a left vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xleft_tail left a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xright in b right vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xright_tail right b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
"""


class CompareTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = Path(self.folder.name) / name
        path.write_text(text)
        return path

    def differences(self, first, second, name="stack"):
        return compare(self.write("first.spice", first), self.write("second.spice", second), name)

    def test_renamed_and_reordered_pass(self):
        self.assertEqual(self.differences(STACK, STACK_RENAMED), [])
        self.assertEqual(self.differences(STACK_RENAMED, STACK), [])

    def test_unit_moved_to_another_code_fails(self):
        moved = STACK.replace("Xunit2 tail code1", "Xunit2 tail code0")
        differences = self.differences(STACK, moved)
        self.assertIn("code0: 1 connection to dac_unit pin 2 in the first, 2 in the second", differences)
        self.assertIn("code1: 2 connections to dac_unit pin 2 in the first, 1 in the second", differences)

    def test_missing_instance_fails(self):
        self.assertEqual(self.differences(STACK, STACK.replace("Xedge vss dac_dummy\n", "")),
                         ["dac_dummy: 1 instance against 0"])

    def test_width_just_off_fails(self):
        self.assertNotEqual(self.differences(STACK, STACK.replace("w=2u", "w=2.02u")), [])

    def test_width_in_other_notation_passes(self):
        self.assertEqual(self.differences(STACK, STACK.replace("w=2u", "w=2e-6")), [])

    def test_port_order_swapped_fails(self):
        swapped = STACK.replace("stack in reset", "stack reset in")
        self.assertEqual(self.differences(STACK, swapped),
                         ["ports: in reset code0 code1 vauto vss in the first, "
                          "reset in code0 code1 vauto vss in the second"])

    def test_unequal_sizes_swapped_between_nets_fails(self):
        swapped = BRANCHES.replace("a vss vss sg13_lv_nmos w=1u", "a vss vss sg13_lv_nmos w=2u")
        swapped = swapped.replace("b vss vss sg13_lv_nmos w=2u", "b vss vss sg13_lv_nmos w=1u")
        self.assertNotEqual(swapped, BRANCHES)
        self.assertNotEqual(self.differences(BRANCHES, swapped, "branches"), [])
        self.assertNotEqual(self.differences(swapped, BRANCHES, "branches"), [])

    def test_tail_moved_between_branches_fails(self):
        crossed = BRANCHES.replace("Xleft_tail left", "Xleft_tail right")
        crossed = crossed.replace("Xright_tail right", "Xright_tail left")
        self.assertNotEqual(self.differences(BRANCHES, crossed, "branches"), [])

    def test_alike_nets_wired_differently_fail(self):
        # every inner net touches two resistors, so only a one-to-one search tells two triangles from a hexagon
        edges = {"triangles": ["a b", "b c", "c a", "d e", "e f", "f d"],
                 "hexagon": ["a b", "b c", "c d", "d e", "e f", "f a"]}
        texts = {shape: ".subckt ring vss\nXground vss vss res\n"
                 + "".join(f"X{index} {nets} res\n" for index, nets in enumerate(pairs)) + ".ends\n"
                 for shape, pairs in edges.items()}
        self.assertNotEqual(self.differences(texts["triangles"], texts["hexagon"], "ring"), [])
        self.assertEqual(self.differences(texts["hexagon"], texts["hexagon"].replace(" a ", " z "), "ring"), [])

    def test_missing_file_raises(self):
        with self.assertRaisesRegex(CompareError, "cannot read"):
            compare(Path(self.folder.name) / "absent.spice", self.write("first.spice", STACK), "stack")

    def test_missing_subcircuit_raises(self):
        with self.assertRaisesRegex(CompareError, "no subcircuit stack"):
            self.differences(STACK, STACK.replace("stack", "other"))

    def test_subcircuit_defined_twice_raises(self):
        with self.assertRaisesRegex(CompareError, "defined twice"):
            self.differences(STACK, STACK + STACK)

    def test_garbled_lines_raise(self):
        garbled = [
            ("unknown card", STACK.replace("Xedge", "Redge")),
            ("no cell or model", STACK.replace("Xedge vss dac_dummy", "Xedge vss")),
            ("no cell or model", STACK.replace("code0 vauto vss dac_unit", "code0 vauto vss")),
            ("no card before it", "+ w=2u\n" + STACK),
            ("not a number", STACK.replace("w=2u", "w=2q")),
            ("no .ends", STACK.replace(".ends stack\n", "")),
        ]
        for message, text in garbled:
            with self.subTest(message), self.assertRaisesRegex(CompareError, message):
                self.differences(STACK, text)

    def test_empty_subcircuit_raises(self):
        with self.assertRaisesRegex(CompareError, "empty"):
            self.differences(".subckt stack in vss\n.ends\n", ".subckt stack in vss\n.ends\n")


if __name__ == "__main__":
    unittest.main()
