import json
import shutil
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO
from pathlib import Path
from unittest import mock

from potlock import accuracy, codes

MACRO = (".subckt clock_receiver in out code0 code1 code2 code3 code4 code5 vdd vss\n"
         "X0 in reset tail vss sg13_lv_nmos w=0.3u l=0.13u\n"
         ".ends clock_receiver\n")

DARK = {"first": 2.9e-9, "last": 14.9e-9, "trip_v": 0.6, "cross": 14.7e-9, "dark_slope": 1.7e9}
LIT = {"first": 20.08e-9, "last": 20.08e-9 + 31 * 500e-12, "trip_v": 0.6, "arrival": 0.55, "cross": 35.003e-9,
       "lit_slope": 2.5e10, "reset_fall": 35.31e-9, "vauto_end": 0.566, "supply": -1.4e-4}


def run(arguments):
    with redirect_stderr(StringIO()) as err, redirect_stdout(StringIO()) as out:
        status = accuracy.main(arguments)
    return status, out.getvalue(), err.getvalue()


class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.macro = self.folder / "clock_receiver.spice"
        self.macro.write_text(MACRO)

    def arguments(self, **paths):
        given = {"netlist": self.macro, **paths}
        words = ["--part", "extracted", "--folder", str(self.folder / "runs")]
        for name, path in given.items():
            words += [f"--{name}", str(path)]
        return words

    def test_missing_netlist_fails(self):
        with mock.patch.object(accuracy.Runner, "simulate") as simulate:
            status, _, err = run(self.arguments(netlist=self.folder / "none.spice"))
        self.assertEqual(status, 1)
        self.assertIn("cannot read the extracted netlist", err)
        self.assertIn("make build/extracted/clock_receiver.spice", err)
        simulate.assert_not_called()

    def test_netlist_without_the_macro_fails(self):
        self.macro.write_text(MACRO.replace("clock_receiver", "front_end"))
        status, _, err = run(self.arguments())
        self.assertEqual(status, 1)
        self.assertIn("has no subcircuit clock_receiver", err)

    def test_missing_wiring_view_fails(self):
        with mock.patch.object(accuracy.Runner, "simulate") as simulate:
            status, _, err = run(self.arguments(wiring=self.folder / "wiring.json"))
        self.assertEqual(status, 1)
        self.assertIn("cannot read the wiring view", err)
        simulate.assert_not_called()

    def test_codes_without_settled_entries_fail(self):
        data = json.loads(codes.CODES.read_text())
        for entry in data["corners"].values():
            entry.pop("settled", None)
        path = self.folder / "codes.json"
        path.write_text(json.dumps(data))
        with mock.patch.object(accuracy.Runner, "simulate") as simulate:
            status, _, err = run(self.arguments(codes=path))
        self.assertEqual(status, 1)
        self.assertIn("no settled operating point", err)
        simulate.assert_not_called()


class Decks(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        macro = cls.folder / "clock_receiver.spice"
        macro.write_text(MACRO)
        cls.calls = []

        def simulate(runner, jobs, cells=None):
            cls.calls.append((jobs, cells))
            return {tag: dict(LIT if "_lit_" in tag else DARK) for tag, _, _ in jobs}

        runner = accuracy.Runner(folder=cls.folder / "runs")
        with mock.patch.object(accuracy.Runner, "simulate", simulate):
            cls.rows, cls.notes = runner.extracted(macro)
        cls.points = codes.settled()
        cls.committed = codes.load()

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def decks(self):
        jobs, _ = self.calls[0]
        return {tag: deck for tag, deck, _ in jobs}

    def test_one_batch_on_the_extracted_cells_with_the_schematic_inverter(self):
        self.assertEqual(len(self.calls), 1)
        _, cells = self.calls[0]
        self.assertTrue(cells.startswith(MACRO))
        self.assertIn(".subckt inverter in out vdd vss", cells)

    def test_dark_deck_names_the_macro_and_holds_the_settled_vauto(self):
        for name in accuracy.TOOL_CORNERS:
            vauto = self.points[name]["vauto"]
            tag = f"extracted_dark_{name}_code{self.committed[name]['code']}_vauto{vauto:.4f}_step10p"
            deck = self.decks()[tag]
            self.assertIn("vdd 0 clock_receiver", deck)
            self.assertIn(f"Vhold xdut.vauto 0 {vauto}\n", deck)
            
    def test_lit_deck_starts_warm_from_the_settled_vauto(self):
        for name in accuracy.TOOL_CORNERS:
            deck = self.decks()[f"extracted_lit_{name}"]
            self.assertIn(f".ic v(xdut.vauto)={self.points[name]['vauto']}\n", deck)
            self.assertIn(f"tran 2p {accuracy.EXTRACTED_LIT_STOP_NS}n", deck)
            self.assertNotIn("Vhold", deck)

    def test_dark_runs_of_the_tool_corners_are_sweep_points(self):
        jobs, _ = self.calls[0]
        dark = {tag for tag, _, _ in jobs if tag.startswith("extracted_dark_")}
        period_rows = [row for row in self.rows if row[0] == "period_extracted"]
        self.assertEqual(len(dark), len(period_rows))

    def test_rows_of_every_tool_corner(self):
        items = ("frequency", "dark_slope", "lit_slope", "margin_in", "margin_reset", "supply_current",
                 "locked_vauto", "trip_point")
        for name in accuracy.TOOL_CORNERS:
            found = [row[2] for row in self.rows if row[:2] == ("extracted", name)]
            self.assertEqual(found, list(items))
            locked = [row for row in self.rows if row[:3] == ("extracted", name, "locked_vauto")][0]
            self.assertEqual(locked[4], self.points[name]["vauto"])

    def test_figures_from_the_runs(self):
        rows = {row[:3]: row[3:] for row in self.rows}
        self.assertAlmostEqual(rows["extracted", "tt", "frequency"][1], 20 / 12e-9)
        self.assertAlmostEqual(rows["extracted", "tt", "margin_in"][1], 0.05)
        self.assertAlmostEqual(rows["extracted", "tt", "margin_reset"][1], 35e-9 + 500e-12 - 35.31e-9)
        self.assertAlmostEqual(rows["extracted", "tt", "supply_current"][1], 1.4e-4)

    def test_the_settling_run_is_named(self):
        self.assertTrue(any("python -m potlock.benches.settled" in note for note in self.notes))


class SweepPoints(unittest.TestCase):
    def test_two_units_either_side_and_three_vautos(self):
        self.assertEqual(accuracy.sweep_points(13, 0.5639, 4),
                         [(9, 0.5639), (13, 0.5139), (13, 0.5639), (13, 0.6139), (17, 0.5639)])

    def test_no_code_above_the_highest(self):
        self.assertEqual([code for code, _ in accuracy.sweep_points(63, 0.3434, 4)], [59, 63, 63, 63])

    def test_one_unit_at_least(self):
        self.assertEqual(sorted({code for code, _ in accuracy.sweep_points(3, 0.79, 4)}), [1, 3, 7])


class Benches(unittest.TestCase):
    def test_missing_wiring_view_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for bench in ("charge", "jitter"):
                for name in accuracy.TOOL_CORNERS:
                    path = Path(folder) / bench / name / "command.log"
                    path.parent.mkdir(parents=True)
                    path.write_text("min_lock_charge_fc = 2.5\nadded_jitter_ps = 0.18\n")
            with mock.patch.object(accuracy.Runner, "__init__", return_value=None):
                status, _, err = run(["--part", "benches", "--results", folder,
                                      "--wiring", str(Path(folder) / "wiring.json")])
        self.assertEqual(status, 1)
        self.assertIn("cannot read the wiring view", err)


if __name__ == "__main__":
    unittest.main()
