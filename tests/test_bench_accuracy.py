import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO
from pathlib import Path
from unittest import mock

from potlock import accuracy

LOCKED_TO_FLOOR = "delay_ps_at_10_fc = 229.9\ndac_code = 13\nmin_lock_charge_fc = 2.5\nsettle_left_ps = 0.09\n"
BROKEN_AT_5 = ("delay_ps_at_10_fc = 229.9\ncharge: 5 fC not locked: 64 pulses and 61 edges\ndac_code = 63\n"
               "min_lock_charge_fc = 5.95\n")
FAILED_AT_10 = "charge: 10 fC not locked: 64 pulses and 70 edges\ndac_code = 7\n"


class ChargeInterval(unittest.TestCase):
    def test_figure_and_the_failed_step_below(self):
        self.assertEqual(accuracy.charge_interval(BROKEN_AT_5, "log"), (5.0, 5.95))

    def test_floor_reached_leaves_no_lower_end(self):
        self.assertEqual(accuracy.charge_interval(LOCKED_TO_FLOOR, "log"), (0.0, 2.5))

    def test_failed_first_step(self):
        low, high = accuracy.charge_interval(FAILED_AT_10, "log")
        self.assertEqual(low, 10.0)
        self.assertEqual(high, float("inf"))

    def test_missing_or_garbled_figures_fail(self):
        for text in ("", "dac_code = 13\n", "min_lock_charge_fc = 3.3\n", "min_lock_charge_fc = many\n"):
            with self.subTest(text=text), self.assertRaises((accuracy.AccuracyError, accuracy.spice.SpiceError)):
                accuracy.charge_interval(text, "log")


class Nearest(unittest.TestCase):
    def test_inside_the_interval_is_no_miss(self):
        self.assertEqual(accuracy.nearest(5.5, 5.0, 5.95), 5.5)
        self.assertEqual(accuracy.nearest(5.95, 5.0, 5.95), 5.95)

    def test_outside_takes_the_nearer_end(self):
        self.assertEqual(accuracy.nearest(7.14, 5.0, 5.95), 5.95)
        self.assertEqual(accuracy.nearest(5.0, 5.0, 5.95), 5.0)
        self.assertEqual(accuracy.nearest(3.0, 5.0, 5.95), 5.0)

    def test_model_without_lock_takes_the_figure(self):
        self.assertEqual(accuracy.nearest(None, 5.0, 5.95), 5.95)


class Judge(unittest.TestCase):
    def test_miss_just_past_twenty_percent(self):
        rows = [("benches", "tt", "least_charge", 7.14, 5.95), ("benches", "tt", "jitter", 0.121, 0.1)]
        found, unlisted, stale = accuracy.judge(rows, set())
        self.assertEqual(found, {("benches", "tt", "jitter")})
        self.assertEqual(unlisted, [("benches", "tt", "jitter")])
        self.assertEqual(stale, [])

    def test_model_without_lock_is_a_miss(self):
        rows = [("benches", "ss_1v14", "least_charge", None, 5.95)]
        found, unlisted, _ = accuracy.judge(rows, {("benches", "ss_1v14", "least_charge")})
        self.assertEqual(found, {("benches", "ss_1v14", "least_charge")})
        self.assertEqual(unlisted, [])


class Benches(unittest.TestCase):
    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder, redirect_stderr(StringIO()) as err, redirect_stdout(StringIO()):
            with mock.patch.object(accuracy.Runner, "__init__", return_value=None):
                status = accuracy.main(["--part", "benches", "--results", str(Path(folder) / "spec")])
        self.assertEqual(status, 1)
        self.assertIn("cannot read", err.getvalue())


if __name__ == "__main__":
    unittest.main()
