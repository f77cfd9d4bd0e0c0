import shutil
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO
from pathlib import Path
from unittest import mock

from potlock import accuracy, spice

DECK = "* dark ring\n.include cells.spice\n.control\ntran 10p 30n\n.endc\n.end\n"
CELLS = {"cells.spice": ".subckt inverter in out vdd vss\n.ends inverter\n"}
OUTPUT = "first               =  2.900000e-09\nlast                =  1.490000e-08\n"


class Earlier(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        (self.folder / "run.sp").write_text(DECK)
        (self.folder / "cells.spice").write_text(CELLS["cells.spice"])
        (self.folder / "run.out").write_text(OUTPUT)

    def test_same_deck_and_cells_give_the_output(self):
        self.assertEqual(spice.earlier(self.folder, "run", DECK, CELLS), OUTPUT)

    def test_another_deck_gives_none(self):
        self.assertIsNone(spice.earlier(self.folder, "run", DECK.replace("30n", "31n"), CELLS))

    def test_other_cells_give_none(self):
        cells = {"cells.spice": CELLS["cells.spice"].replace("vss", "gnd")}
        self.assertIsNone(spice.earlier(self.folder, "run", DECK, cells))

    def test_a_missing_cells_file_gives_none(self):
        (self.folder / "cells.spice").unlink()
        self.assertIsNone(spice.earlier(self.folder, "run", DECK, CELLS))

    def test_a_missing_output_gives_none(self):
        (self.folder / "run.out").unlink()
        self.assertIsNone(spice.earlier(self.folder, "run", DECK, CELLS))

    def test_a_missing_folder_gives_none(self):
        self.assertIsNone(spice.earlier(self.folder / "none", "run", DECK, CELLS))

    def test_an_output_with_an_error_line_fails(self):
        (self.folder / "run.out").write_text(OUTPUT + "Error: no such vector v(xdut.reset)\n")
        with self.assertRaises(spice.SpiceError):
            spice.earlier(self.folder, "run", DECK, CELLS)


class Runner(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def runner(self, reuse):
        runner = accuracy.Runner(folder=self.folder / "runs", workers=1, reuse=reuse)
        runner.cells = CELLS["cells.spice"]
        return runner

    def earlier_run(self, name, deck=DECK, output=OUTPUT):
        folder = self.folder / "earlier" / name
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(deck)
        (folder / "cells.spice").write_text(CELLS["cells.spice"])
        (folder / "run.out").write_text(output)

    def test_same_deck_is_taken_and_another_is_run(self):
        self.earlier_run("dark_tt", output=OUTPUT.replace("2.9", "3.9"))
        self.earlier_run("dark_ss", deck=DECK.replace("30n", "31n"))
        runner = self.runner(self.folder / "earlier")
        with mock.patch.object(spice, "run", return_value=OUTPUT) as run:
            found = runner.simulate([("dark_tt", DECK, ("first",)), ("dark_ss", DECK, ("first",))])
        self.assertEqual(found["dark_tt"]["first"], 3.9e-9)
        self.assertEqual(found["dark_ss"]["first"], 2.9e-9)
        run.assert_called_once()
        self.assertEqual(run.call_args.args[0], self.folder / "runs" / "dark_ss")
        self.assertEqual(runner.reused, {"dark_tt"})

    def test_without_reuse_every_run_is_made(self):
        self.earlier_run("dark_tt")
        runner = self.runner(None)
        with mock.patch.object(spice, "run", return_value=OUTPUT) as run:
            runner.simulate([("dark_tt", DECK, ("first",))])
        run.assert_called_once()
        self.assertEqual(runner.reused, set())

    def test_taken_run_with_a_failed_measure_fails(self):
        self.earlier_run("dark_tt", output="first = failed\n")
        runner = self.runner(self.folder / "earlier")
        with mock.patch.object(spice, "run") as run, self.assertRaises(spice.SpiceError):
            runner.simulate([("dark_tt", DECK, ("first", "last"))])
        run.assert_not_called()

    def test_command_names_the_runs_taken(self):
        rows = [("period_model", "tt", "code13_vauto0.600", 1.0, 1.0)]

        def tool(runner):
            runner.results = {"dark_tt": {}, "lit_tt": {}}
            runner.reused = {"dark_tt"}
            return rows, []

        with mock.patch.object(accuracy.Runner, "tool", tool), redirect_stdout(StringIO()) as out, \
                redirect_stderr(StringIO()):
            status = accuracy.main(["--part", "tool", "--folder", str(self.folder / "runs"),
                                    "--reuse", str(self.folder / "earlier")])
        self.assertEqual(status, 0)
        self.assertIn(f"accuracy: 1 of 2 runs taken from {self.folder / 'earlier'}", out.getvalue())


if __name__ == "__main__":
    unittest.main()
