import math
import tempfile
import unittest
from pathlib import Path

from potlock.benches import mismatch

NETLIST = """* a corner of the macro, as Magic writes it
.subckt clock_receiver in out code0 code1 code2 code3 code4 code5 vdd vss
X10 vdd in n1 vdd sg13_lv_pmos ad=0.238p pd=2.08u as=0.3395p ps=2.37u w=0.7u l=0.13u pre_layout=0
X69 vss in n1 vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.2425p ps=1.97u w=0.5u l=0.13u pre_layout=0
X47 tail reset in vss sg13_lv_nmos ad=0.63p pd=3.26u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X82 mid vauto in vdd sg13_lv_pmos ad=0.41p pd=2.41u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X64 vdd reset mid vdd sg13_lv_pmos ad=0.41p pd=2.41u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X6 bit0_mid code0 tail vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X44 vss nbias bit0_mid vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.3u pre_layout=0
X45 loose nbias vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.3u pre_layout=0
X43 vss vss dummy_mid vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.3u pre_layout=0
Cw1 in vss 1f
.ends
"""

KIT = """* mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9

.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9
"""


def written(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


class Netlist(unittest.TestCase):
    def test_devices_with_their_sizes(self):
        with tempfile.TemporaryDirectory() as folder:
            devices = mismatch.read_devices(written(folder, "macro.spice", NETLIST))
        self.assertEqual([device.name for device in devices], ["X10", "X69", "X47", "X82", "X64", "X6", "X44", "X45",
                                                               "X43"])
        inverter = devices[1]
        self.assertEqual((inverter.drain, inverter.gate, inverter.source, inverter.kind), ("vss", "in", "n1", "nmos"))
        self.assertAlmostEqual(inverter.w, 0.5e-6, delta=1e-15)
        self.assertAlmostEqual(inverter.l, 0.13e-6, delta=1e-15)
        self.assertEqual(inverter.path("delvto"), "@n.xdut.x69.nsg13_lv_nmos[delvto]")
        self.assertEqual(devices[0].path("l"), "@n.xdut.x10.nsg13_lv_pmos[l]")

    def test_missing_or_garbled_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(mismatch.StudyError):
                mismatch.read_devices(Path(folder) / "none.spice")
            with self.assertRaisesRegex(mismatch.StudyError, "no sg13_lv"):
                mismatch.read_devices(written(folder, "empty.spice", "* nothing\nR1 a b 1k\n"))
            with self.assertRaisesRegex(mismatch.StudyError, "no w and l"):
                mismatch.read_devices(written(folder, "short.spice", "X1 d g s b sg13_lv_nmos w=1u\n"))
            with self.assertRaises(mismatch.spice.SpiceError):
                mismatch.read_devices(written(folder, "bad.spice", "X1 d g s b sg13_lv_nmos w=1q l=1u\n"))

    def test_scale_suffixes(self):
        for text, value in (("0.3u", 0.3e-6), ("130n", 130e-9), ("61.5f", 61.5e-15), ("2e-6", 2e-6)):
            with self.subTest(text=text):
                self.assertAlmostEqual(mismatch.scaled(text, "test") / value, 1.0, places=12)

    def test_roles(self):
        with tempfile.TemporaryDirectory() as folder:
            named = mismatch.roles(mismatch.read_devices(written(folder, "macro.spice", NETLIST)))
        self.assertEqual(named, {"X10": "INV1 PMOS", "X69": "INV1 NMOS", "X47": "reset NMOS", "X82": "precharge source",
                                 "X64": "precharge switch", "X6": "DAC switch, code0",
                                 "X44": "DAC unit source, code0", "X45": "DAC unit source, no switch",
                                 "X43": "dummy"})

    def test_dummy_with_its_drain_on_in_stays_a_dummy(self):
        text = ("X82 mid vauto in vdd sg13_lv_pmos w=2u l=0.13u\n"
                "X50 in vss vss vss sg13_lv_nmos w=0.3u l=0.3u\n")
        with tempfile.TemporaryDirectory() as folder:
            devices = mismatch.read_devices(written(folder, "front.spice", text))
        named = mismatch.roles(devices)
        self.assertEqual(named, {"X82": "precharge source", "X50": "dummy"})
        found = {(device.name, parameter) for device, parameter in mismatch.shifts(devices, named, 13)}
        self.assertEqual({parameter for name, parameter in found if name == "X50"}, {"delvto", "factuo"})


class Shifts(unittest.TestCase):
    def test_dac_devices_conduct_only_when_their_bit_is_on(self):
        for role, code, conducting in (("DAC switch, code0", 13, True), ("DAC unit source, code1", 13, False),
                                       ("DAC unit source, code3", 13, True), ("DAC switch, code5", 13, False),
                                       ("DAC switch, code5", 32, True), ("dummy", 63, False),
                                       ("DAC unit source, no switch", 13, True), ("INV1 NMOS", 1, True)):
            with self.subTest(role=role, code=code):
                self.assertEqual(mismatch.conducts(role, code), conducting)

    def test_geometry_only_where_current_flows(self):
        with tempfile.TemporaryDirectory() as folder:
            devices = mismatch.read_devices(written(folder, "macro.spice", NETLIST))
        named = mismatch.roles(devices)
        found = {(device.name, parameter) for device, parameter in mismatch.shifts(devices, named, 2)}
        self.assertIn(("X69", "l"), found)
        self.assertIn(("X6", "delvto"), found)
        self.assertNotIn(("X6", "w"), found)
        self.assertNotIn(("X43", "l"), found)
        self.assertIn(("X43", "factuo"), found)
        self.assertEqual(len(found), 4 * 9 - 2 * 3)


class Ranked(unittest.TestCase):
    def test_largest_share_first_in_either_order(self):
        rows = [{"device": "X1", "ps_per_sigma": 1.0}, {"device": "X2", "ps_per_sigma": -2.0}]
        for order in (rows, rows[::-1]):
            with self.subTest(first=order[0]["device"]):
                found, variance = mismatch.ranked(order)
                self.assertEqual([row["device"] for row in found], ["X2", "X1"])
                self.assertEqual([row["share"] for row in found], [0.8, 0.2])
                self.assertEqual(variance, 5.0)

    def test_no_movement_gives_no_shares(self):
        with self.assertRaises(mismatch.StudyError):
            mismatch.ranked([{"device": "X1", "ps_per_sigma": 0.0}])
        with self.assertRaises(mismatch.StudyError):
            mismatch.ranked([])


class Kit(unittest.TestCase):
    def test_constants_by_kind(self):
        with tempfile.TemporaryDirectory() as folder:
            table = mismatch.kit_mismatch(written(folder, "mismatch.lib", KIT))
        self.assertEqual(table["nmos"]["delvto"], 0.0039)
        self.assertEqual(table["pmos"]["factuo"], 0.0033)

    def test_kit_on_this_machine(self):
        table = mismatch.kit_mismatch()
        self.assertEqual(sorted(table), ["nmos", "pmos"])

    def test_missing_or_garbled_constants_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(mismatch.StudyError):
                mismatch.kit_mismatch(Path(folder) / "none.lib")
            with self.assertRaisesRegex(mismatch.StudyError, "pmos"):
                mismatch.kit_mismatch(written(folder, "part.lib", KIT.replace("sg13g2_lv_pmos_dl_mm", "other")))
            with self.assertRaises(mismatch.spice.SpiceError):
                mismatch.kit_mismatch(written(folder, "bad.lib", KIT.replace("0.0039", "0.0039x")))

    def test_sigma_falls_with_the_root_of_the_area(self):
        with tempfile.TemporaryDirectory() as folder:
            table = mismatch.kit_mismatch(written(folder, "mismatch.lib", KIT))
            text = "X1 d g s b sg13_lv_nmos w=0.3u l=0.3u\nX2 d g s b sg13_lv_nmos w=1.2u l=0.3u\n"
            small, large = mismatch.read_devices(written(folder, "two.spice", text))
        self.assertAlmostEqual(mismatch.sigma(small, "delvto", table), 0.0039 / 0.3, places=12)
        self.assertAlmostEqual(mismatch.sigma(small, "delvto", table) / mismatch.sigma(large, "delvto", table), 2.0)
        self.assertAlmostEqual(mismatch.sigma(large, "factuo", table), 0.005 / math.sqrt(0.36), places=12)
        self.assertEqual(mismatch.sigma(small, "w", table), mismatch.sigma(large, "w", table))
        self.assertEqual(mismatch.sigma(small, "l", table), 2e-9)
        with self.assertRaises(mismatch.StudyError):
            mismatch.sigma(small, "tox", table)


class Header(unittest.TestCase):
    def test_one_alter_before_the_analyses(self):
        device = mismatch.Device("X69", "sg13_lv_nmos", "vss", "in", "n1", 0.5e-6, 0.13e-6)
        text = mismatch.shifted_header(".lib kit mos_tt\n.temp 27", device, "delvto", 0.0312)
        lines = text.splitlines()
        self.assertEqual(lines[0], ".lib kit mos_tt")
        self.assertEqual(lines[-3:], [".control", "alter @n.xdut.x69.nsg13_lv_nmos[delvto]=0.0312", ".endc"])
        self.assertNotIn("seed", text.replace(".lib kit mos_tt", ""))

    def test_shift_starts_from_the_nominal_value(self):
        device = mismatch.Device("X10", "sg13_lv_pmos", "vdd", "in", "n1", 0.7e-6, 0.13e-6)
        self.assertEqual([mismatch.nominal_value(device, name) for name in mismatch.PARAMETERS],
                         [0.0, 1.0, 0.7e-6, 0.13e-6])


if __name__ == "__main__":
    unittest.main()
