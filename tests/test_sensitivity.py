import json
import math
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from io import StringIO
from pathlib import Path

from potlock import design, devices, model, sensitivity, wiring

ROOT = Path(__file__).resolve().parent.parent
VIEW = design.load()
TABLE = devices.load()
ROWS = (sensitivity.Row("DAC reference diode", "threshold", 0.013, -3.0),
        sensitivity.Row("INV1 NMOS", "factor", 0.0125, 4.0))


class Sigmas(unittest.TestCase):
    def test_reference_diode_by_hand(self):
        # 3.9 mV um over the root of 0.3 um by 0.3 um is 13 mV, and 0.5 % um over it 1.67 %
        threshold, factor = sensitivity.sigmas("n", 0.3, 0.3)
        self.assertAlmostEqual(threshold, 0.013, places=6)
        self.assertAlmostEqual(factor, 0.005 / 0.3, places=6)

    def test_pmos_coefficients(self):
        threshold, factor = sensitivity.sigmas("p", 1.0, 1.0)
        self.assertAlmostEqual(threshold, 0.0022, places=7)
        self.assertAlmostEqual(factor, 0.0033, places=7)

    def test_units_shifting_together_count_as_one_larger_device(self):
        alone, _ = sensitivity.sigmas("n", 0.3, 0.3)
        seven, _ = sensitivity.sigmas("n", 0.3, 0.3, 7)
        self.assertAlmostEqual(seven, alone / math.sqrt(7), places=9)

    def test_units_on_at_code_thirteen(self):
        self.assertEqual(sensitivity.units_on(VIEW, 13), 7)
        self.assertEqual(sensitivity.units_on(VIEW, 1), 1)


class Slope(unittest.TestCase):
    def test_central_difference(self):
        self.assertEqual(sensitivity.slope(10.0, 13.0, 9.0), 2.0)

    def test_one_side_lost_in_either_order(self):
        self.assertEqual(sensitivity.slope(10.0, 13.0, None), 3.0)
        self.assertEqual(sensitivity.slope(10.0, None, 9.0), 1.0)

    def test_both_sides_lost(self):
        self.assertIsNone(sensitivity.slope(10.0, None, None))


class Judge(unittest.TestCase):
    def test_just_past_twenty_percent_both_ways(self):
        for value in (1.21, 0.79):
            found, unlisted, stale = sensitivity.judge([("spread", "tt", "sigma_study", value, 1.0)], set())
            self.assertEqual(unlisted, [("spread", "tt", "sigma_study")], value)

    def test_just_inside_twenty_percent(self):
        for value in (1.19, 0.81):
            found, unlisted, stale = sensitivity.judge([("spread", "tt", "sigma_study", value, 1.0)], set())
            self.assertEqual(found, set(), value)

    def test_listed_miss_of_a_figure_not_compared_is_left_alone(self):
        found, unlisted, stale = sensitivity.judge([("spread", "tt", "sigma_study", 1.0, 1.0)],
                                                   {("spread", "tt", "sigma_monte_carlo")})
        self.assertEqual((unlisted, stale), ([], []))

    def test_listed_miss_that_did_not_happen(self):
        found, unlisted, stale = sensitivity.judge([("spread", "tt", "sigma_study", 1.0, 1.0)],
                                                   {("spread", "tt", "sigma_study"), ("accuracy", "tt", "x")})
        self.assertEqual(stale, [("spread", "tt", "sigma_study")])


class Study(unittest.TestCase):
    def test_missing_study(self):
        with self.assertRaises(sensitivity.SensitivityError) as caught:
            sensitivity.study_sigma("no/such/mismatch.json")
        self.assertIn("cannot read the mismatch study", str(caught.exception))

    def test_garbled_study(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "mismatch.json"
            path.write_text(json.dumps({"code": 13, "about": "x"}))
            with self.assertRaises(sensitivity.SensitivityError) as caught:
                sensitivity.study_sigma(path)
        self.assertEqual(str(caught.exception), f"the mismatch study {path} has no readable rss_sigma_ps, code and "
                         "about")

    def test_committed_study(self):
        sigma, code, about = sensitivity.study_sigma()
        self.assertGreater(sigma, 0)
        self.assertEqual(code, 13)

    def test_missing_monte_carlo_folder(self):
        with self.assertRaises(sensitivity.SensitivityError):
            sensitivity.monte_carlo_sigma("no/such/delay")


class Prediction(unittest.TestCase):
    def test_no_lock_fails(self):
        with self.assertRaises(sensitivity.SensitivityError) as caught:
            sensitivity.predict(VIEW, TABLE, "ss_1v14", 63, wiring.load())
        self.assertIn("no lock at code 63", str(caught.exception))

    def test_reference_diode_threshold_lowers_the_delay(self):
        # a lower threshold lowers nbias and every unit's current, and the delay grows, in the same sense as
        # the study on the extracted macro, where a higher threshold shortened the delay
        nets = wiring.load()
        code = sensitivity.locking_code(VIEW, TABLE, "tt", 13, nets)
        base = sensitivity.delay(VIEW, TABLE, "tt", code, nets)
        lower = sensitivity.delay(VIEW, TABLE, "tt", code, nets, {("bias", "ndiode"): (-0.003, 1.0)})
        self.assertGreater(lower, base)


class Report(unittest.TestCase):
    def test_sigma_is_the_root_sum_of_squares(self):
        self.assertAlmostEqual(sensitivity.Prediction(13, 212.5, ROWS).sigma_ps, 5.0, places=12)

    def test_table_largest_share_first_in_either_order(self):
        expected = ["spread: tt at code 11, the model's delay from the pulse to reset 212.50 ps",
                    "spread: the model finds no lock at the committed code 13, so it is taken at code 11, the "
                    "nearest code where it locks",
                    "device                 parameter       sigma  ps/sigma   share",
                    "INV1 NMOS              factor        1.250 %    +4.000   64.0%",
                    "DAC reference diode    threshold    13.00 mV    -3.000   36.0%",
                    "spread: predicted sigma 5.000 ps; INV3 and INV4 are not in the model"]
        for rows in (ROWS, ROWS[::-1]):
            with self.subTest(first=rows[0].label):
                self.assertEqual(sensitivity.report(sensitivity.Prediction(11, 212.5, rows), 13), expected)

    def test_no_note_at_the_committed_code(self):
        lines = sensitivity.report(sensitivity.Prediction(13, 212.5, ROWS), 13)
        self.assertFalse(any("no lock" in line for line in lines))


class Command(unittest.TestCase):
    def test_help_names_both_comparisons(self):
        out = StringIO()
        with redirect_stdout(out), self.assertRaises(SystemExit):
            sensitivity.main(["--help"])
        self.assertIn("Predict the delay's sigma under mismatch at tt and compare it with the mismatch study and the "
                      "Monte Carlo.", " ".join(out.getvalue().split()))

    def test_missing_study_fails_as_make_runs_it(self):
        result = subprocess.run([sys.executable, "-m", "potlock", "spread", "--study", "no/such/mismatch.json"],
                                cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stderr, "potlock spread: cannot read the mismatch study no/such/mismatch.json: No such "
                         "file or directory\n")
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
