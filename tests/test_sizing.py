import json
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from potlock import design, devices, sizing

ROOT = Path(__file__).resolve().parent.parent


def failures(name="tt", code=17, frequency=1.8, margin_in=0.1, margin_reset=150e-12, ramp=40e-9, peak=1.2):
    return sizing.check_corner(name, code, frequency, margin_in, margin_reset, ramp, peak)


class Requirements(unittest.TestCase):
    def test_a_corner_inside_every_limit_passes(self):
        self.assertEqual(failures(), [])

    def test_first_margin_just_below_sixty_millivolts(self):
        self.assertEqual(failures("ff_1v26", margin_in=0.060), [])
        self.assertEqual(len(failures("ff_1v26", margin_in=0.059)), 1)

    def test_first_margin_is_held_at_the_fast_corner_only(self):
        self.assertEqual(failures("ss_1v14", margin_in=0.059), [])

    def test_second_margin_just_below_a_hundred_picoseconds(self):
        self.assertEqual(failures("ss_1v14", margin_reset=100e-12), [])
        self.assertEqual(len(failures("ss_1v14", margin_reset=99e-12)), 1)

    def test_code_three_steps_from_an_end(self):
        for code in (5, 59):
            self.assertEqual(failures(code=code), [], code)
        for code in (4, 60):
            self.assertEqual(len(failures(code=code)), 1, code)

    def test_band_edges(self):
        self.assertEqual(failures(frequency=1.6), [])
        self.assertEqual(failures(frequency=2.0), [])
        self.assertEqual(len(failures(frequency=1.599)), 1)
        self.assertEqual(len(failures(frequency=2.001)), 1)

    def test_ramp_and_peak(self):
        self.assertEqual(len(failures("ss_1v14", ramp=75.1e-9)), 1)
        self.assertEqual(failures("ss_1v14", ramp=75e-9), [])
        self.assertEqual(len(failures(peak=1.51)), 1)


def result(codes, failures=(), spread=0.0):
    corners = {name: None if code is None else {"code": code, "frequency_ghz": sizing.TARGET_GHZ + spread}
               for name, code in codes.items()}
    return {"corners": corners, "failures": list(failures)}


class Picks(unittest.TestCase):
    def test_least_clearance_in_both_orders(self):
        self.assertEqual(sizing.clearance(result({"tt": 9, "ss_1v14": 50})), 8)
        self.assertEqual(sizing.clearance(result({"ss_1v14": 50, "tt": 9})), 8)
        self.assertEqual(sizing.clearance(result({"tt": 9, "ss_1v14": 57})), 6)

    def test_a_corner_without_lock_ranks_last(self):
        locked = result({"tt": 5, "ss_1v14": 59}, failures=["a", "b"])
        unlocked = result({"tt": 30, "ss_1v14": None})
        for order in ([locked, unlocked], [unlocked, locked]):
            self.assertIs(sorted(order, key=sizing.score)[0], locked)

    def test_more_room_wins_in_both_orders(self):
        wide = result({"tt": 20, "ss_1v14": 40})
        narrow = result({"tt": 6, "ss_1v14": 40})
        for order in ([wide, narrow], [narrow, wide]):
            self.assertIs(sorted(order, key=sizing.score)[0], wide)

    def test_units_and_codes(self):
        self.assertEqual([sizing.code_units(code) for code in (1, 2, 3, 4, 5, 63)], [1, 1, 2, 2, 3, 32])
        self.assertEqual(sizing.units_code(27), 53)

    def test_code_span_in_both_orders(self):
        found = {4: (1.55, None), 5: (1.7, None), 6: (1.95, None), 7: (2.1, None)}
        self.assertEqual(sizing.code_span(found), [9, 12])
        self.assertEqual(sizing.code_span(dict(reversed(list(found.items())))), [9, 12])


class Caches(unittest.TestCase):
    def test_one_cache_for_each_table(self):
        table = devices.load()
        self.assertIs(sizing.cache_for(table), sizing.cache_for(table))
        self.assertIsNot(sizing.cache_for(table), sizing.cache_for(json.loads(json.dumps(table))))


class BadInputs(unittest.TestCase):
    def run_size(self, *arguments):
        with tempfile.TemporaryDirectory() as folder:
            return subprocess.run([sys.executable, "-m", "potlock", "size", "--view", str(Path(folder) / "view.json"),
                                   *arguments], cwd=ROOT, capture_output=True, text=True, timeout=600)

    def test_missing_device_table(self):
        outcome = self.run_size("--devices", "no/such/devices.json")
        self.assertEqual(outcome.returncode, 1)
        self.assertIn("cannot read the device table", outcome.stderr)

    def test_garbled_device_table(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "devices.json"
            path.write_text('{"corners": [')
            outcome = self.run_size("--devices", str(path))
        self.assertEqual(outcome.returncode, 1)
        self.assertIn("not JSON", outcome.stderr)

    def test_missing_specification(self):
        with self.assertRaises(sizing.SizingError) as caught:
            sizing.corners("no/such/limits.toml")
        self.assertIn("cannot read the specification", str(caught.exception))

    def test_garbled_specification(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "limits.toml"
            path.write_text("[[corner]]\nname = ")
            with self.assertRaises(sizing.SizingError) as caught:
                sizing.corners(path)
        self.assertIn("not TOML", str(caught.exception))

    def test_specification_without_the_margin_corners(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "limits.toml"
            path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n')
            with self.assertRaises(sizing.SizingError) as caught:
                sizing.corners(path)
        self.assertIn("no corner ff_1v26", str(caught.exception))

    def test_missing_wiring_view(self):
        outcome = self.run_size("--wiring", "no/such/wiring.json")
        self.assertEqual(outcome.returncode, 1)
        self.assertIn("cannot read the wiring view", outcome.stderr)

    def test_corner_without_lock_stops_the_sizing(self):
        result = {"corners": {"tt": {"code": 13}, "ss_1v14": None, "ff_1v26": None}, "failures": []}
        with self.assertRaises(sizing.SizingError) as caught:
            sizing.require_locks(result)
        self.assertIn("at ss_1v14, ff_1v26", str(caught.exception))
        sizing.require_locks({"corners": {"tt": {"code": 13}}, "failures": []})

    def test_view_without_its_wiring(self):
        data = design.read()
        del data["wiring"]
        with self.assertRaises(sizing.SizingError) as caught:
            sizing.recorded_wiring(data)
        self.assertIn("does not record the wiring", str(caught.exception))

    def test_garbled_prediction_in_the_view(self):
        data = design.read()
        data["predicted"]["tt"]["code"] = 64
        with self.assertRaises(design.DesignError) as caught:
            design.Design(data)
        self.assertIn("not a DAC code", str(caught.exception))


class CommittedView(unittest.TestCase):
    def test_every_corner_has_a_prediction(self):
        view = design.load()
        self.assertEqual(sorted(view.predicted), sorted(sizing.corners()))

    def test_fresh_sizing_reproduces_the_view(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "view.json"
            table = devices.load()
            names = sizing.corners()
            data = design.read()
            wiring = sizing.recorded_wiring(data)
            best, _ = sizing.size(table, names, wiring)
            sizing.write_view(best, table, names, path, wiring, data["wiring"]["source"])
            self.assertEqual(json.loads(path.read_text()), design.read())


class Codes(unittest.TestCase):
    def test_codes_follow_the_prediction_until_a_search_has_run(self):
        codes = json.loads((ROOT / "design" / "codes.json").read_text())
        predicted = design.load().predicted
        self.assertEqual(sorted(codes["corners"]), sorted(predicted))
        for name, entry in codes["corners"].items():
            if entry["run"].startswith("lock search"):
                self.assertIsInstance(entry["locking_codes"], list, name)
                low, high = entry["locking_codes"]
                self.assertTrue(low <= entry["code"] <= high, name)
                continue
            self.assertIn("prediction", entry["run"])
            self.assertEqual(entry["code"], predicted[name]["code"], name)
            self.assertAlmostEqual(entry["vauto"], predicted[name]["vauto"], places=4)


if __name__ == "__main__":
    unittest.main()
