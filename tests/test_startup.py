import json
import tempfile
import unittest
from contextlib import redirect_stderr
from io import StringIO
from pathlib import Path

from potlock import codes, design, devices, model, startup, wiring


class Measured(unittest.TestCase):
    def test_recorded_settling(self):
        value, run = startup.measured({"tt": {"settle_vauto_ns": 150.0, "run": "a run"}}, "tt")
        self.assertAlmostEqual(value, 150e-9)
        self.assertEqual(run, "a run")

    def test_missing_settling_fails(self):
        with self.assertRaises(startup.StartupError) as caught:
            startup.measured({"tt": {"run": "a run"}}, "tt")
        self.assertIn("no settle_vauto_ns", str(caught.exception))

    def test_missing_corner_fails(self):
        with self.assertRaises(startup.StartupError):
            startup.measured({}, "tt")

    def test_zero_settling_fails(self):
        with self.assertRaises(startup.StartupError):
            startup.measured({"tt": {"settle_vauto_ns": 0.0, "run": "a run"}}, "tt")


class Judge(unittest.TestCase):
    def test_just_past_twenty_percent_both_ways(self):
        rows = [("settling", "tt", "settle_vauto", 121e-9, 100e-9), ("settling", "ss_1v14", "settle_vauto", 79e-9,
                                                                      100e-9)]
        found, unlisted, stale = startup.judge(rows, set())
        self.assertEqual(found, {("settling", "tt", "settle_vauto"), ("settling", "ss_1v14", "settle_vauto")})

    def test_just_inside(self):
        rows = [("settling", "tt", "settle_vauto", 119e-9, 100e-9), ("settling", "ss_1v14", "settle_vauto", 81e-9,
                                                                      100e-9)]
        self.assertEqual(startup.judge(rows, set())[0], set())

    def test_no_prediction_is_a_miss(self):
        found, unlisted, stale = startup.judge([("settling", "tt", "settle_vauto", None, 100e-9)], set())
        self.assertEqual(unlisted, [("settling", "tt", "settle_vauto")])


class Predicted(unittest.TestCase):
    def test_stall_is_reported_not_raised(self):
        receiver = model.Receiver(design.load(), devices.load(), "ff_1v26", wiring=wiring.load())
        value, reason = startup.predicted(receiver, 7)
        self.assertIsNone(value)
        self.assertIn("stalls", reason)

    def test_no_lock_is_reported(self):
        receiver = model.Receiver(design.load(), devices.load(), "ss_1v14", wiring=wiring.load())
        value, reason = startup.predicted(receiver, 63)
        self.assertIsNone(value)
        self.assertIn("no lock at code 63", reason)


class Command(unittest.TestCase):
    def test_codes_without_settling_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "codes.json"
            data = json.loads(codes.CODES.read_text())
            for entry in data["corners"].values():
                entry["settled"].pop("settle_vauto_ns", None)
            path.write_text(json.dumps(data))
            self.assertEqual(startup.main(["--codes", str(path)]), 1)

    def test_codes_without_a_corner_name_it(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "codes.json"
            data = json.loads(codes.CODES.read_text())
            del data["corners"]["tt"]
            path.write_text(json.dumps(data))
            error = StringIO()
            with redirect_stderr(error):
                self.assertEqual(startup.main(["--codes", str(path)]), 1)
        self.assertEqual(error.getvalue(), "potlock.startup: the committed codes have no corner tt\n")

    def test_missing_wiring_view_fails(self):
        self.assertEqual(startup.main(["--wiring", "no/such/wiring.json"]), 1)


if __name__ == "__main__":
    unittest.main()
