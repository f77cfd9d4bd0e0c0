import contextlib
import io
import tempfile
import unittest
from unittest import mock

from potlock import codes, spice
from potlock.benches import free_running

CORNERS = ["tt", "ss_1v14", "ss_1v26", "ff_1v14", "ff_1v26"]


class Bench(unittest.TestCase):
    def test_committed_code_and_settled_vauto_or_the_trial_values(self):
        committed, settled = codes.load(), codes.settled()
        for corner in CORNERS:
            self.assertEqual(free_running.setting(corner),
                             (committed[corner]["code"], settled[corner]["vauto"]))
        self.assertEqual(free_running.setting("tt", 33), (33, settled["tt"]["vauto"]))
        self.assertEqual(free_running.setting("tt", 33, 0.45), (33, 0.45))
        for garbled in (0, 64):
            with self.assertRaises(free_running.BenchError, msg=garbled):
                free_running.setting("tt", garbled)
        with self.assertRaises(free_running.BenchError):
            free_running.setting("nocorner")

    def test_deck_sets_no_seed(self):
        text = free_running.deck(1.2, 17, 0.6, "header.spice", "cells.spice").lower()
        self.assertNotIn("seed", text)
        self.assertIn("vhold xdut.vauto 0 0.6", text)
        self.assertIn(".include cells.spice", text)

    def test_frequency_from_the_edges(self):
        # 20 periods between edges 5 and 25 over 11.111 ns is 1.8 GHz
        output = "first = 2.000e-09\nlast = 1.3111111e-08\n"
        self.assertAlmostEqual(free_running.frequency(output), 1.8, places=4)
        for broken in ("first = 2e-09\n", "first = 2e-09\nlast = 1e-09\n", "first = 2e-09\nlast = fast\n"):
            with self.assertRaises((free_running.BenchError, spice.SpiceError)):
                free_running.frequency(broken)

    def test_failing_simulation_exits_nonzero(self):
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(free_running.spice, "run", side_effect=spice.SpiceError("ngspice failed")), \
                contextlib.redirect_stderr(io.StringIO()), contextlib.redirect_stdout(io.StringIO()) as out:
            self.assertNotEqual(free_running.main(["--corner", "tt", "--folder", folder]), 0)
        self.assertNotIn("frequency_ghz", out.getvalue())

    def test_unknown_corner_exits_nonzero(self):
        with contextlib.redirect_stderr(io.StringIO()) as err:
            self.assertEqual(free_running.main(["--corner", "nocorner"]), 2)
        self.assertIn("not a corner", err.getvalue())


if __name__ == "__main__":
    unittest.main()
