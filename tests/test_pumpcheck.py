import os
import tempfile
import unittest
from unittest import mock

import numpy as np

from potlock import design, pumpcheck, spice

POINTS = [round(0.3 + 0.05 * step, 2) for step in range(13)]
HEADER = " v-sweep         i(vcharging)    i(vdischarging)"


def table(rows):
    return "\n".join([HEADER, *(f" {v:.8e}  {c:.8e}  {d:.8e}" for v, c, d in rows)]) + "\n"


def flat(charging=10e-6, discharging=10e-6):
    return [(v, charging, discharging) for v in POINTS]


def read_sweep(text):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "dc.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return pumpcheck.read_sweep(path)


class Limits(unittest.TestCase):
    def test_ratio_below_one(self):
        self.assertTrue(pumpcheck.ratio_within(0.91))
        self.assertFalse(pumpcheck.ratio_within(0.89))

    def test_ratio_above_one(self):
        self.assertTrue(pumpcheck.ratio_within(1.09))
        self.assertFalse(pumpcheck.ratio_within(1.11))

    def test_ramp_miss(self):
        self.assertTrue(pumpcheck.ramp_within(pumpcheck.ramp_miss(11.9e-9, 10e-9)))
        self.assertFalse(pumpcheck.ramp_within(pumpcheck.ramp_miss(12.1e-9, 10e-9)))
        self.assertTrue(pumpcheck.ramp_within(pumpcheck.ramp_miss(8.1e-9, 10e-9)))
        self.assertFalse(pumpcheck.ramp_within(pumpcheck.ramp_miss(7.9e-9, 10e-9)))

    def test_ramp_miss_is_model_over_ngspice(self):
        self.assertAlmostEqual(pumpcheck.ramp_miss(12e-9, 10e-9), 0.2)

    def test_duty_difference(self):
        self.assertTrue(pumpcheck.duty_within(51.9, 50.0))
        self.assertFalse(pumpcheck.duty_within(52.1, 50.0))
        self.assertTrue(pumpcheck.duty_within(50.0, 51.9))
        self.assertFalse(pumpcheck.duty_within(50.0, 52.1))


class WorstPoint(unittest.TestCase):
    def test_low_ratio_first(self):
        self.assertEqual(pumpcheck.worst_ratio([0.3, 0.9], [8.5, 9.5], [10, 10]), (0.85, 0.3))

    def test_low_ratio_last(self):
        self.assertEqual(pumpcheck.worst_ratio([0.3, 0.9], [9.5, 8.5], [10, 10]), (0.85, 0.9))

    def test_high_ratio_beats_a_smaller_low_one(self):
        self.assertEqual(pumpcheck.worst_ratio([0.3, 0.9], [9.2, 11.5], [10, 10]), (1.15, 0.9))
        self.assertEqual(pumpcheck.worst_ratio([0.3, 0.9], [11.5, 9.2], [10, 10]), (1.15, 0.3))


class Duty(unittest.TestCase):
    def test_interpolated_between_points(self):
        rows = [(v, 10e-6, 10e-6 + (v - 0.3) * 20e-6) for v in POINTS]
        sweep = read_sweep(table(rows))
        self.assertAlmostEqual(pumpcheck.dc_duty(sweep, 0.425), 12.5 / 22.5)

    def test_outside_the_sweep_cannot_run(self):
        sweep = read_sweep(table(flat()))
        with self.assertRaises(pumpcheck.PumpCheckError):
            pumpcheck.dc_duty(sweep, 0.25)


class Reading(unittest.TestCase):
    OUTPUT = "No. of Data Rows : 3001\nramp                =  4.429730e-08\n"

    def test_measure(self):
        self.assertEqual(spice.measures(self.OUTPUT, ["ramp"]), {"ramp": 4.42973e-08})

    def test_missing_measure_line(self):
        with self.assertRaisesRegex(spice.SpiceError, "measure ramp is missing"):
            spice.measures("No. of Data Rows : 3001\n", ["ramp"])

    def test_garbled_measure(self):
        with self.assertRaisesRegex(spice.SpiceError, "not a number"):
            spice.measures("ramp = 4.4x9730e-08\n", ["ramp"])

    def test_empty_output(self):
        with self.assertRaises(spice.SpiceError):
            spice.measures("", ["ramp"])
        with self.assertRaises(spice.SpiceError):
            read_sweep("")

    def test_sweep(self):
        vauto, charging, discharging = read_sweep(table(flat(9e-6, 10e-6)))
        self.assertEqual(list(vauto), POINTS)
        np.testing.assert_allclose(charging / discharging, 0.9)

    def test_garbled_sweep_number(self):
        text = table(flat()).replace("1.00000000e-05", "1.0000O000e-05", 1)
        with self.assertRaisesRegex(spice.SpiceError, "not a number"):
            read_sweep(text)

    def test_sweep_missing_a_point(self):
        with self.assertRaisesRegex(pumpcheck.PumpCheckError, "does not sweep"):
            read_sweep(table(flat()[:-1]))

    def test_sweep_with_a_short_row(self):
        text = table(flat()) + " 9.50000000e-01  1.0e-05\n"
        with self.assertRaisesRegex(spice.SpiceError, "2 values"):
            read_sweep(text)

    def test_negative_current(self):
        rows = flat()
        rows[4] = (rows[4][0], -1e-6, rows[4][2])
        with self.assertRaisesRegex(pumpcheck.PumpCheckError, "charging current is not positive at vauto = 0.50"):
            read_sweep(table(rows))

    def test_error_line_fails_the_run(self):
        with self.assertRaisesRegex(spice.SpiceError, "out of interval"):
            spice.check("Error: measure  ramp  when(WHEN) : out of interval\n", 0, "run")

    def test_aborted_analysis_fails_the_run(self):
        output = "doAnalyses: TRAN:  Timestep too small; time = 1e-08\nrun simulation(s) aborted\n"
        with self.assertRaisesRegex(spice.SpiceError, "Timestep too small"):
            spice.check(output, 0, "run")

    def test_exit_code_fails_the_run(self):
        with self.assertRaises(spice.SpiceError):
            spice.check("ramp = 4e-08\n", 1, "run")


class Misses(unittest.TestCase):
    def test_unlisted_miss_fails(self):
        unlisted, stale = pumpcheck.judge({("ramp", "tt", "ramp_time")}, set())
        self.assertEqual((unlisted, stale), ([("ramp", "tt", "ramp_time")], []))

    def test_listed_miss_passes(self):
        found = {("pump_ratio", "ss_1v14", "ratio")}
        self.assertEqual(pumpcheck.judge(found, set(found)), ([], []))

    def test_stale_listed_miss_fails(self):
        unlisted, stale = pumpcheck.judge(set(), {("duty", "tt", "duty_target")})
        self.assertEqual((unlisted, stale), ([], [("duty", "tt", "duty_target")]))

    def test_other_checks_are_not_ours(self):
        self.assertEqual(pumpcheck.judge(set(), {("accuracy", "tt", "slope")}), ([], []))

    def test_missing_view_fails(self):
        with mock.patch("sys.stdout"), mock.patch("sys.stderr"):
            self.assertEqual(pumpcheck.main(["--view", "no/such/view.json"]), 1)

    def test_missing_ngspice_fails(self):
        with tempfile.TemporaryDirectory() as empty, mock.patch.dict(os.environ, PATH=empty):
            error = pumpcheck.run("ramp", os.path.join(empty, "tt_ramp"), "* empty\n.end\n", "")
        self.assertIsInstance(error, spice.SpiceError)
        self.assertIn("ngspice is not installed", str(error))

    def test_old_table_is_not_read(self):
        # the deck writes no dc.txt, so the one left in the folder must not pass for its sweep
        with tempfile.TemporaryDirectory() as folder:
            run_folder = os.path.join(folder, "tt_dc")
            os.mkdir(run_folder)
            with open(os.path.join(run_folder, "dc.txt"), "w") as handle:
                handle.write(table(flat()))
            error = pumpcheck.run("dc", run_folder, "* no table\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\n.endc\n.end\n", "")
        self.assertIsInstance(error, spice.SpiceError)
        self.assertIn("ngspice wrote no", str(error))


class Typical(unittest.TestCase):
    """The real check at tt on the committed view."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        try:
            cls.lines, cls.found, figures = pumpcheck.check(design.VIEW, cls.folder.name, names=["tt"])
            cls.figures, cls.error = figures["tt"], None
        except (pumpcheck.PumpCheckError, spice.SpiceError, design.DesignError) as error:
            cls.error = str(error)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def setUp(self):
        if self.error:
            self.fail(self.error)

    def test_every_check_ran(self):
        self.assertEqual([(line[0], line[1]) for line in self.lines],
                         [("tt", "pump_ratio"), ("tt", "duty"), ("tt", "ramp")])
        self.assertNotIn("error", [line[2] for line in self.lines])

    def test_ramp_against_hand_calculation(self):
        # C V / I with the charging current of the DC run at half the final vauto
        vauto, charging, _ = self.figures["sweep"]
        locked = self.figures["vauto"]
        current = float(np.interp(locked / 2, vauto, charging))
        hand = self.figures["c_vauto"] * locked / current
        _, ngspice = self.figures["ramp"]
        self.assertTrue(0.7 < hand / ngspice < 1.4, f"hand {hand * 1e9:.1f} ns, ngspice {ngspice * 1e9:.1f} ns")


if __name__ == "__main__":
    unittest.main()
