import re
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO
from pathlib import Path

import numpy as np

from potlock.benches import harmonic, lock

PS = 1e-12
PERIOD = 500 * PS


def control(lines):
    """Times and levels of the switch's control PWL."""
    text = next(line for line in lines if line.startswith("Vheld "))
    words = re.search(r"PWL\(([^)]*)\)", text).group(1).split()
    times = [float(word.rstrip("p")) * PS for word in words[0::2]]
    return np.array(times), np.array([float(word) for word in words[1::2]])


class Switch(unittest.TestCase):
    def test_every_second_pulse_of_the_first_ten_periods(self):
        starts = harmonic.held_starts()
        self.assertEqual(len(starts), 5)
        np.testing.assert_allclose(np.array(starts) / PERIOD, [1, 3, 5, 7, 9])

    def test_switch_closed_across_each_held_pulse_only(self):
        times, levels = control(harmonic.switch_lines())
        self.assertTrue(np.all(np.diff(times) > 0))
        grid = np.arange(0, 12 * PERIOD, 1 * PS)
        closed = np.interp(grid, times, levels) > 0.5
        for index in range(12):
            pulse = (grid >= index * PERIOD) & (grid <= index * PERIOD + 20 * PS)
            with self.subTest(pulse=index):
                if index in (1, 3, 5, 7, 9):
                    self.assertTrue(np.all(closed[pulse]))
                else:
                    self.assertFalse(np.any(closed[pulse]))
        self.assertFalse(np.any(closed[grid >= 10 * PERIOD]))

    def test_switch_drives_reset_to_vdd(self):
        lines = harmonic.switch_lines()
        self.assertIn("Sheld xdut.reset vdd held 0 holdswitch", lines)
        self.assertTrue(any(line.startswith(".model holdswitch sw") for line in lines))


class Verdict(unittest.TestCase):
    def test_locked_after_a_seed(self):
        self.assertEqual(harmonic.verdict(0, 2.0, 5), "locked")
        self.assertEqual(harmonic.verdict(0, 2.0, 9), "locked")

    def test_count_difference_just_past_zero(self):
        self.assertEqual(harmonic.verdict(1, 2.0, 5), "not locked")
        self.assertEqual(harmonic.verdict(32, 2.0, 5), "not locked")

    def test_phase_spread_either_side_of_the_limit(self):
        self.assertEqual(harmonic.verdict(0, 24.9, 5), "locked")
        self.assertEqual(harmonic.verdict(0, 25.1, 5), "not locked")

    def test_slipping_ring_with_equal_counts_is_not_locked(self):
        self.assertEqual(harmonic.verdict(0, 497.1, 6), "not locked")
        self.assertEqual(harmonic.verdict(0, None, 5), "not locked")

    def test_no_skipped_pulse_is_no_test(self):
        self.assertEqual(harmonic.verdict(0, 2.0, 10), "not seeded")
        self.assertEqual(harmonic.verdict(1, 2.0, 11), "not seeded")

    def test_seed_edges_counted_in_the_held_periods_only(self):
        time = np.arange(0, 8e-9, 1 * PS)
        out = np.where((time % 1e-9) < 0.5e-9, 0.0, 1.2)
        self.assertEqual(harmonic.seed_edges({"time": time, "v(out)": out}, 1.2), 5)


class Decks(unittest.TestCase):
    def test_deck_holds_no_seed(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text(".subckt clock_receiver in out code0 code1 code2 code3 code4 code5 vdd vss\n.ends\n")
            bench = lock.Bench("tt", 1.2, 17, folder, netlist, section="mos_tt")
            _, text = bench.deck("harmonic test", charge_fc=5, preset=0.66, extra=harmonic.switch_lines(),
                                 writer=harmonic.COMMAND)
        self.assertNotIn("seed", text.lower())
        self.assertIn(".ic v(xdut.vauto)=0.66", text)
        self.assertIn(str(lock.pulses.path(5)), text)
        self.assertIn(harmonic.COMMAND, text.splitlines()[0])


class Table(unittest.TestCase):
    def test_rows(self):
        result = {"count_difference": 0, "phase_spread_ps": 2.345, "failed": {}, "edges": 5, "preset_v": 0.6659,
                  "seconds": 81.2}
        self.assertEqual(harmonic.row("tt", 10, "above", 17, result),
                         ["tt", "10", "above (0.6659 V)", "17", "0", "2.35", "5", "81", "locked"])
        failed = {"error": "ngspice failed", "seconds": 1}
        self.assertEqual(harmonic.row("tt", 5, "below", 17, failed)[-1], "error: ngspice failed")
        unmeasured = {**result, "phase_spread_ps": None, "count_difference": None}
        self.assertEqual(harmonic.row("tt", 5, "below", 17, unmeasured)[-1], "failed")
        slipping = {**result, "phase_spread_ps": 497.12}
        self.assertEqual(harmonic.row("ff_1v26", 5, "above", 9, slipping)[-1], "not locked")

    def test_table_lines_up(self):
        text = harmonic.table([["tt", "10", "above", "17", "0", "2.35", "5", "81", "locked"]])
        lines = text.splitlines()
        self.assertEqual(lines[0], lines[2])
        self.assertEqual(lines[0], lines[-1])


class Command(unittest.TestCase):
    def run_main(self, argv):
        out, err = StringIO(), StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = harmonic.main(argv)
        return status, err.getvalue()

    def test_unknown_corner_fails(self):
        status, err = self.run_main(["--corners", "tt", "ss_1v20"])
        self.assertEqual(status, 1)
        self.assertIn("no corner ss_1v20", err)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, err = self.run_main(["--corners", "tt", "--netlist", str(Path(folder) / "none.spice")])
        self.assertEqual(status, 1)
        self.assertIn("does not exist", err)

    def test_charge_without_a_pulse_train_fails(self):
        status, err = self.run_main(["--corners", "tt", "--charges", "3.3"])
        self.assertEqual(status, 1)
        self.assertIn("no pulse train", err)


if __name__ == "__main__":
    unittest.main()
