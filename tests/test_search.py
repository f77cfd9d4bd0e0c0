import contextlib
import io
import subprocess
import sys
import unittest
from pathlib import Path
from unittest import mock

from potlock import __main__ as command
from potlock import search

ROOT = Path(__file__).resolve().parent.parent


def entry(code, locked=True, frequency=None, vauto=0.5):
    found = {"code": code, "locked": locked, "vauto_v": vauto}
    if frequency is not None:
        found["frequency_ghz"] = frequency
    return found


class Choice(unittest.TestCase):
    def test_nearest_the_middle_in_either_order(self):
        runs = [entry(10, frequency=1.70), entry(14, frequency=1.86)]
        for order in (runs, runs[::-1]):
            self.assertEqual(search.chosen(order)["code"], 14)

    def test_a_code_that_does_not_lock_is_never_chosen(self):
        runs = [entry(10, frequency=1.65), entry(12, locked=False, frequency=1.80)]
        self.assertEqual(search.chosen(runs)["code"], 10)
        self.assertIsNone(search.chosen([entry(12, locked=False, frequency=1.8)]))

    def test_equal_distance_takes_the_lower_code(self):
        runs = [entry(20, frequency=1.9), entry(16, frequency=1.7)]
        self.assertEqual(search.chosen(runs)["code"], 16)

    def test_toward_the_middle_interpolates_between_neighbours(self):
        # log-linear between code 8 at 1.6 GHz and code 32 at 2.0 GHz: the middle lies at code 16
        runs = [entry(8, frequency=1.6), entry(32, frequency=2.0)]
        self.assertEqual(search.toward_middle(runs), 16)
        self.assertEqual(search.toward_middle(runs[::-1]), 16)

    def test_toward_the_middle_from_one_side(self):
        self.assertEqual(search.toward_middle([entry(8, frequency=1.3), entry(16, frequency=1.5)]), 16)
        self.assertIsNone(search.toward_middle([entry(8, locked=False, frequency=1.3)]))


class Range(unittest.TestCase):
    def test_ends_on_both_sides(self):
        runs = [entry(3, locked=False), entry(6), entry(10), entry(20), entry(40, locked=False)]
        self.assertEqual(search.end(runs, 10, -1), (6, 3))
        self.assertEqual(search.end(runs, 10, 1), (20, 40))

    def test_no_failure_found_reaches_past_the_code_range(self):
        runs = [entry(1), entry(10), entry(63)]
        self.assertEqual(search.end(runs, 10, -1), (1, 0))
        self.assertEqual(search.end(runs, 10, 1), (63, 64))
        self.assertEqual(search.locking_range(runs, runs[1]), [1, 63])


class Figures(unittest.TestCase):
    def test_printed_figures(self):
        self.assertEqual(search.figures("count_difference = 0\nphase_spread_ps = 3.5\n", "run"),
                         {"count_difference": 0.0, "phase_spread_ps": 3.5})
        for broken in ("", "no figures here\n", "count_difference = x\n"):
            with self.assertRaises((search.SearchError, search.spice.SpiceError)):
                search.figures(broken, "run")


class Command(unittest.TestCase):
    def test_a_missing_netlist_stops_before_any_run(self):
        error = io.StringIO()
        with mock.patch.object(search, "run") as run, mock.patch.object(search, "write") as write, \
                contextlib.redirect_stderr(error):
            self.assertEqual(command.main(["search", "--netlist", "no/such/folder/receiver.spice"]), 1)
        run.assert_not_called()
        write.assert_not_called()
        self.assertIn("no/such/folder/receiver.spice is missing", error.getvalue())

    def test_the_codes_reader_imports_nothing_above_it(self):
        # a fresh interpreter, since this one has the search and the benches loaded already
        script = "import sys, potlock.codes; print(' '.join(sorted(sys.modules)))"
        result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, check=True)
        loaded = result.stdout.split()
        self.assertIn("potlock.codes", loaded)
        self.assertNotIn("potlock.search", loaded)
        self.assertFalse([name for name in loaded if name.startswith("potlock.benches")])


if __name__ == "__main__":
    unittest.main()
