import copy
import json
import tempfile
import unittest
from pathlib import Path

from potlock import devices, spice

TABLE = json.loads(devices.TABLE.read_text())


class Reading(unittest.TestCase):
    def assertRejected(self, change, words):
        table = copy.deepcopy(TABLE)
        change(table)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "devices.json"
            path.write_text(json.dumps(table))
            with self.assertRaises(devices.DeviceTableError) as caught:
                devices.load(path)
        self.assertIn(words, str(caught.exception))

    def test_committed_table_loads(self):
        table = devices.load()
        self.assertEqual([corner["name"] for corner in table["corners"]],
                         ["tt", "ss_1v14", "ss_1v26", "ff_1v14", "ff_1v26"])
        self.assertIn("python -m potlock.devices", table["about"])

    def test_corner_removed(self):
        self.assertRejected(lambda table: table["corners"].pop(1), "corner ss_1v14")

    def test_short_id_row(self):
        self.assertRejected(lambda table: table["corners"][0]["n"]["0.13"]["id"][3].pop(), "id is not 27 rows")

    def test_string_in_id_row(self):
        def garble(table):
            table["corners"][2]["p"]["1.0"]["id"][5][4] = "1e-6"
        self.assertRejected(garble, "id is not 27 rows")

    def test_missing_file(self):
        with self.assertRaises(devices.DeviceTableError) as caught:
            devices.load("no/such/devices.json")
        self.assertIn("no/such/devices.json", str(caught.exception))


class Interpolation(unittest.TestCase):
    def test_grid_point_is_the_table_value(self):
        grid = devices.device(TABLE, "ss_1v14", "p", 0.5)["id"]
        self.assertEqual(devices.current(TABLE, "ss_1v14", "p", 0.5, 0.8, 0.3), grid[16][6])

    def test_midpoint_lies_between_neighbours(self):
        grid = devices.device(TABLE, "tt", "n", 0.13)["id"]
        middle = devices.current(TABLE, "tt", "n", 0.13, 0.725, 0.45)
        corners = [grid[row][column] for row in (14, 15) for column in (7, 8)]
        self.assertTrue(min(corners) < middle < max(corners))

    def test_off_below_zero_gate(self):
        self.assertEqual(devices.current(TABLE, "tt", "n", 0.13, -0.1, 1.2), 0.0)

    def test_untabulated_length(self):
        with self.assertRaises(devices.DeviceTableError):
            devices.current(TABLE, "tt", "n", 0.18, 1.2, 1.2)


class Figures(unittest.TestCase):
    def test_nmos_on_current(self):
        # Velocity saturation caps the current near W vsat Cox (Vgs - Vth), about 1 mA/um with
        # vsat = 1e5 m/s and the table's own Cox and Vth, and a 130 nm device reaches about 40 %
        # of that. Half or twice the table's 400 uA/um falls outside.
        on = devices.current(TABLE, "tt", "n", 0.13, 1.2, 1.2)
        self.assertTrue(300e-6 < on < 530e-6, on)

    def test_twice_the_width_carries_twice_the_current(self):
        # runs ngspice, and fails without it
        kit, _ = devices.kit_files()
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder) / "run"
            spice.run(folder, "point",
                      f"* one NMOS at W = 2 um\n.lib {kit} mos_tt\n.temp 27\nVg g 0 dc 1.2\nVd d 0 dc 1\n"
                      "Xn d g 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n"
                      ".control\nset wr_vecnames\ndc vd 1 1 0.1\nwrdata point.txt i(vd)\n.endc\n.end\n")
            measured = -devices.read_columns(folder / "point.txt")["i(vd)"][0][0]
        table = devices.device(TABLE, "tt", "n", 0.13)["id"][24][11]

        # the model gives a 2 um device about 6 % more current per um than a 1 um one, so we allow
        # 0.95 to 1.2, and a factor of two in the width scaling still fails
        ratio = measured / (2 * table)
        self.assertTrue(0.95 < ratio < 1.2, ratio)
