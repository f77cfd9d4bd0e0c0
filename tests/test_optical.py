import contextlib
import io
import math
import tempfile
import unittest
from pathlib import Path

from potlock import __main__ as command, model, optical, spice
from potlock.optical import OpticalError

CHARGE_C = 10e-15
GARBLED = ["fast", "", None, True, float("nan"), float("inf"), float("-inf"), "nan", "1e400", 0, 0.0, -1e-15]


class HandCalculation(unittest.TestCase):
    # 10 fC at 2.0 GHz is 20 uA on average, 20 uW at 1 A/W, 10 log10(20 uW / 1 mW) = -16.99 dBm,
    # and 40 uW at 0.5 A/W, -13.98 dBm
    def test_rate_is_the_specifications(self):
        self.assertAlmostEqual(optical.RATE_HZ, 2.0e9, delta=1)

    def test_photocurrent(self):
        self.assertAlmostEqual(optical.photocurrent(CHARGE_C), 20e-6, delta=1e-15)

    def test_power_at_one_ampere_a_watt(self):
        self.assertAlmostEqual(optical.power(CHARGE_C, 1.0), 20e-6, delta=1e-15)
        self.assertAlmostEqual(optical.dbm(optical.power(CHARGE_C, 1.0)), -16.99, delta=0.005)

    def test_power_at_half_an_ampere_a_watt(self):
        self.assertAlmostEqual(optical.power(CHARGE_C, 0.5), 40e-6, delta=1e-15)
        self.assertAlmostEqual(optical.dbm(optical.power(CHARGE_C, 0.5)), -13.98, delta=0.005)

    def test_equation_is_the_models(self):
        self.assertAlmostEqual(float(model.FUNCTIONS["optical_swing"](0.5, 2e-14, 10e-15)), 1.0, places=12)
        self.assertEqual(str(optical.CHARGE), "E*R")

    def test_other_rate(self):
        self.assertAlmostEqual(optical.photocurrent(CHARGE_C, 1e9), 10e-6, delta=1e-15)
        self.assertAlmostEqual(optical.power(CHARGE_C, 1.0, 1e9), 10e-6, delta=1e-15)


class RoundTrip(unittest.TestCase):
    def test_charge_through_watts(self):
        for responsivity in (1e-6, 0.5, 1.0, 1.5):
            with self.subTest(responsivity=responsivity):
                average = optical.power(3.54e-15, responsivity)
                self.assertAlmostEqual(optical.charge_from_power(average, responsivity) / 3.54e-15, 1, places=12)

    def test_charge_through_dbm(self):
        for responsivity in (0.5, 1.0):
            with self.subTest(responsivity=responsivity):
                level = optical.dbm(optical.power(CHARGE_C, responsivity))
                self.assertAlmostEqual(optical.charge_from_dbm(level, responsivity) / CHARGE_C, 1, places=12)

    def test_dbm_and_watts(self):
        self.assertAlmostEqual(optical.watts(0), 1e-3, delta=1e-18)
        self.assertAlmostEqual(optical.watts(-30), 1e-6, delta=1e-21)
        self.assertAlmostEqual(optical.dbm(optical.watts(-16.99)), -16.99, places=12)


class Limits(unittest.TestCase):
    def test_responsivity_at_the_bound(self):
        self.assertEqual(optical.check_responsivity(1.5), 1.5)
        self.assertAlmostEqual(optical.power(CHARGE_C, 1.5), 20e-6 / 1.5, delta=1e-15)

    def test_responsivity_just_above_the_bound(self):
        for value in (math.nextafter(1.5, 2), 1.5001):
            with self.subTest(value=value), self.assertRaisesRegex(OpticalError, "above the 1.5 A/W"):
                optical.power(CHARGE_C, value)

    def test_tiny_responsivity(self):
        self.assertAlmostEqual(optical.power(CHARGE_C, 1e-6), 20.0, delta=1e-9)

    def test_zero_and_negative_responsivity(self):
        for value in (0, 0.0, -0.0, -1e-6):
            with self.subTest(value=value), self.assertRaisesRegex(OpticalError, "must be above 0"):
                optical.power(CHARGE_C, value)

    def test_responsivity_so_small_that_the_power_overflows(self):
        with self.assertRaisesRegex(OpticalError, "outside the range"):
            optical.power(CHARGE_C, 5e-324)

    def test_tiny_charge_and_rate_are_taken(self):
        self.assertGreater(optical.photocurrent(1e-30), 0)
        self.assertGreater(optical.photocurrent(CHARGE_C, 1e-3), 0)

    def test_zero_charge_rate_and_power_fail(self):
        calls = [lambda: optical.photocurrent(0.0), lambda: optical.photocurrent(CHARGE_C, 0.0),
                 lambda: optical.power(0.0, 1.0), lambda: optical.dbm(0.0),
                 lambda: optical.charge_from_power(0.0, 1.0), lambda: optical.charge_from_power(1e-5, 1.0, 0.0)]
        for index, call in enumerate(calls):
            with self.subTest(call=index), self.assertRaisesRegex(OpticalError, "must be above 0"):
                call()

    def test_power_in_dbm_out_of_range(self):
        for level in (-4000, 4000):
            with self.subTest(level=level), self.assertRaisesRegex(OpticalError, "outside the range"):
                optical.charge_from_dbm(level, 1.0)


class Garbled(unittest.TestCase):
    def test_each_input(self):
        calls = {"responsivity": lambda value: optical.power(CHARGE_C, value),
                 "charge": lambda value: optical.power(value, 1.0),
                 "rate": lambda value: optical.photocurrent(CHARGE_C, value),
                 "power": lambda value: optical.charge_from_power(value, 1.0),
                 "watts": optical.dbm}
        for name, call in calls.items():
            for value in GARBLED:
                with self.subTest(input=name, value=value), self.assertRaises(OpticalError):
                    call(value)

    def test_garbled_dbm(self):
        for value in ("fast", None, float("nan"), float("inf"), "-inf"):
            with self.subTest(value=value), self.assertRaisesRegex(OpticalError, "not a"):
                optical.charge_from_dbm(value, 1.0)

    def test_number_in_text_is_read(self):
        self.assertAlmostEqual(optical.power("1e-14", "1"), 20e-6, delta=1e-15)


class Command(unittest.TestCase):
    def setUp(self):
        self.corners = list(spice.corners())
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def write(self, texts):
        for corner, text in texts.items():
            (self.folder / corner).mkdir()
            (self.folder / corner / "command.log").write_text(text)

    def run_command(self, *arguments):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = command.main(["optical", *arguments])
        return code, out.getvalue(), err.getvalue()

    def logs(self, **changes):
        texts = {corner: f"count_difference = 0\nmin_lock_charge_fc = {3 + index / 2}\n"
                 for index, corner in enumerate(self.corners)}
        texts.update(changes)
        return texts

    def test_every_corner_present(self):
        self.write(self.logs(tt="min_lock_charge_fc = 10\n"))
        code, out, err = self.run_command("--responsivity", "1", "--folder", str(self.folder))
        self.assertEqual((code, err), (0, ""))
        lines = out.splitlines()
        self.assertEqual(len(lines), 1 + len(self.corners))
        self.assertEqual(lines[1].split(), ["tt", "10.00", "20.00", "20.00", "-16.99", "dBm", "at", "1", "A/W"])
        for line in lines[1:]:
            self.assertTrue(line.endswith("dBm at 1 A/W"), line)

    def test_half_an_ampere_a_watt(self):
        self.write(self.logs(tt="min_lock_charge_fc = 10\n"))
        code, out, _ = self.run_command("--responsivity", "0.5", "--folder", str(self.folder))
        self.assertEqual(code, 0)
        self.assertEqual(out.splitlines()[1].split()[:5], ["tt", "10.00", "20.00", "40.00", "-13.98"])

    def test_corner_without_the_figure(self):
        self.write(self.logs(ss_1v14="count_difference = 3\n"))
        code, out, _ = self.run_command("--responsivity", "1", "--folder", str(self.folder))
        self.assertEqual(code, 1)
        self.assertIn("ss_1v14   no figure", out)
        self.assertIn("ss_1v14: the charge bench printed no min_lock_charge_fc, so lock did not hold even at 10 fC",
                      out)
        self.assertEqual(len([line for line in out.splitlines() if "dBm at 1 A/W" in line]), len(self.corners) - 1)

    def test_missing_log(self):
        texts = self.logs()
        del texts["ff_1v26"]
        self.write(texts)
        code, out, err = self.run_command("--responsivity", "1", "--folder", str(self.folder))
        self.assertEqual((code, out), (2, ""))
        self.assertIn("cannot read", err)
        self.assertIn("ff_1v26", err)

    def test_missing_folder(self):
        code, _, err = self.run_command("--responsivity", "1", "--folder", str(self.folder / "none"))
        self.assertEqual(code, 2)
        self.assertIn("there is no folder", err)

    def test_garbled_values(self):
        cases = {"word": "min_lock_charge_fc = small\n", "empty": "min_lock_charge_fc =\n",
                 "failed": "min_lock_charge_fc failed\n", "infinite": "min_lock_charge_fc = inf\n",
                 "zero": "min_lock_charge_fc = 0\n", "negative": "min_lock_charge_fc = -3.5\n",
                 "repeated": "min_lock_charge_fc = 3.5\nmin_lock_charge_fc = 3.6\n"}
        for name, text in cases.items():
            with self.subTest(case=name):
                folder = self.folder / name
                folder.mkdir()
                for corner, log in self.logs(ss_1v26=text).items():
                    (folder / corner).mkdir()
                    (folder / corner / "command.log").write_text(log)
                code, out, err = self.run_command("--responsivity", "1", "--folder", str(folder))
                self.assertEqual((code, out), (2, ""))
                self.assertIn("ss_1v26", err)

    def test_garbled_responsivity(self):
        self.write(self.logs())
        for value in ("fast", "nan", "inf", "0", "-1", "1.6"):
            with self.subTest(value=value):
                code, out, err = self.run_command("--responsivity", value, "--folder", str(self.folder))
                self.assertEqual((code, out), (2, ""))
                self.assertIn("responsivity", err)

    def test_one_charge(self):
        code, out, _ = self.run_command("--responsivity", "0.5", "--charge-fc", "10")
        self.assertEqual(code, 0)
        self.assertEqual(out.splitlines()[1].split(), ["given", "10.00", "20.00", "40.00", "-13.98", "dBm", "at",
                                                       "0.5", "A/W"])

    def test_one_garbled_charge(self):
        for value in ("ten", "nan", "0", "-10"):
            with self.subTest(value=value):
                code, out, err = self.run_command("--responsivity", "1", "--charge-fc", value)
                self.assertEqual((code, out), (2, ""))
                self.assertIn("the charge", err)


if __name__ == "__main__":
    unittest.main()
