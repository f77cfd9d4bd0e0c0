import contextlib
import io
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from potlock import accuracy, codes, design, spice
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


MACRO = (".subckt clock_receiver in out code0 code1 code2 code3 code4 code5 vdd vss\n"
         "X0 in reset tail vss sg13_lv_nmos w=0.3u l=0.13u\n"
         ".ends clock_receiver\n")

# 20 periods between edges 5 and 25 over 11.111 ns, 1.8 GHz
EDGES = "first               =  2.000000e-09\nlast                =  1.311111e-08\n"


class Reuse(unittest.TestCase):
    """The band check takes the dark runs of make accuracy-extracted where their decks are the same."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.netlist = self.folder / "clock_receiver.spice"
        self.netlist.write_text(MACRO)
        self.cells = accuracy.extracted_cells(self.netlist, design.load(design.VIEW))

    def earlier_run(self, name, vauto_shift=0.0, output=EDGES):
        code, vauto = free_running.setting(name)
        step_ps = accuracy.EXTRACTED_DARK_STEP_PS
        folder = self.folder / "accuracy" / accuracy.dark_tag(name, code, vauto, step_ps, "extracted_")
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(accuracy.dark_deck(spice.corners()[name], code, vauto + vauto_shift, step_ps))
        (folder / "cells.spice").write_text(self.cells)
        (folder / "run.out").write_text(output)

    def every_corner(self):
        with mock.patch.object(free_running.spice, "run", return_value="first = 2e-09\nlast = 1.2e-08\n") as run:
            found = free_running.every_corner(self.netlist, self.folder / "band", 1, self.folder / "accuracy")
        return found, run

    def test_same_deck_is_taken_and_the_others_are_run(self):
        self.earlier_run("tt")
        found, run = self.every_corner()
        self.assertEqual(found["tt"][1], True)
        self.assertAlmostEqual(found["tt"][0], 1.8, places=4)
        self.assertEqual(run.call_count, len(CORNERS) - 1)
        for corner in CORNERS[1:]:
            self.assertEqual(found[corner], (2.0, False))
        self.assertEqual((self.folder / "band" / "tt" / "command.log").read_text(), "frequency_ghz = 1.8000\n")

    def test_another_vauto_is_run_again(self):
        self.earlier_run("tt", vauto_shift=0.001)
        found, run = self.every_corner()
        self.assertEqual(found["tt"], (2.0, False))
        self.assertEqual(run.call_count, len(CORNERS))

    def test_earlier_run_with_a_failed_measure_fails(self):
        self.earlier_run("tt", output="first = failed\n")
        with self.assertRaises(spice.SpiceError):
            self.every_corner()

    def test_edges_and_stop_are_those_of_the_accuracy_runs(self):
        self.assertEqual((free_running.FIRST_EDGE, free_running.LAST_EDGE, free_running.STOP_NS),
                         (accuracy.DARK_FIRST_EDGE, accuracy.DARK_LAST_EDGE, accuracy.DARK_STOP_NS))

    def test_reuse_needs_every_corner(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            free_running.main(["--corner", "tt", "--reuse", str(self.folder)])


if __name__ == "__main__":
    unittest.main()
