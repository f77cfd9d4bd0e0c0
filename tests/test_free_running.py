import contextlib
import io
import tempfile
import unittest
from unittest import mock

from potlock import codes, spice
from potlock.benches import free_running

CORNERS = ["tt", "ss_1v14", "ss_1v26", "ff_1v14", "ff_1v26"]


class Bench(unittest.TestCase):
    def test_committed_code_or_the_trial_code(self):
        committed = codes.load()
        for corner in CORNERS:
            self.assertEqual(free_running.setting(corner, {}),
                             (committed[corner]["code"], committed[corner]["vauto"]))
        self.assertEqual(free_running.setting("tt", {"SIGNOFF_CODE": "33"})[0], 33)
        self.assertEqual(free_running.setting("tt", {"SIGNOFF_CODE": "16.0"})[0], 16)
        for garbled in ("16.5", "sixteen", "0", "64"):
            with self.assertRaises((free_running.BenchError, ValueError), msg=garbled):
                free_running.setting("tt", {"SIGNOFF_CODE": garbled})
        with self.assertRaises(free_running.BenchError):
            free_running.setting("nocorner", {})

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
        environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                       "SIGNOFF_DIR": tempfile.gettempdir()}
        with mock.patch.dict(free_running.os.environ, environment), \
                mock.patch.object(free_running.spice, "run", side_effect=spice.SpiceError("ngspice failed")), \
                contextlib.redirect_stderr(io.StringIO()), contextlib.redirect_stdout(io.StringIO()) as out:
            self.assertNotEqual(free_running.main([]), 0)
        self.assertNotIn("frequency_ghz", out.getvalue())


if __name__ == "__main__":
    unittest.main()
