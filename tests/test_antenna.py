import contextlib
import io
import os
import sys
import tempfile
import time
import unittest
from pathlib import Path
from unittest import mock

import klayout.db as kdb

from potlock.checks import antenna
from potlock.layout import tech

CASES = Path(__file__).resolve().parent / "cases"

# layer numbers of the kit's layer table
ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)


def judged(*arguments, **options):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = antenna.judge(*arguments, **options)
    return status, out.getvalue(), err.getvalue()


def checked(argv, environment=None):
    out, err = io.StringIO(), io.StringIO()
    with mock.patch.dict(os.environ, environment or {}), \
            contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = antenna.main(argv)
    return status, out.getvalue(), err.getvalue()


def draw(path, plate):
    """One transistor gate with its poly contacted to a Metal1 plate of the given width and height."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(left, bottom, right, top))

    box(ACTIV, 0, 0, 2, 1)
    box(GATPOLY, 0.9, -0.5, 1.1, 2)
    box(GATPOLY, 0.8, 1.5, 1.2, 1.9)
    box(CONT, 0.92, 1.62, 1.08, 1.78)
    box(METAL1, 0.7, 1.55, 0.7 + plate[0], 1.55 + plate[1])
    layout.write(str(path))


def stand_in_kit(folder, script):
    """A kit folder whose DRC runner is the given Python script."""
    runner = Path(folder) / "kit" / tech.KIT / antenna.RUNNER
    runner.parent.mkdir(parents=True)
    runner.write_text(script)
    return {"PDK_ROOT": str(Path(folder) / "kit"), "PYTHON_EXE": sys.executable}


class Report(unittest.TestCase):
    def test_clean_passes(self):
        self.assertEqual(antenna.read_report(CASES / "antenna_clean.lyrdb", "probe"), {})
        status, out, _ = judged(CASES / "antenna_clean.lyrdb", "probe")
        self.assertEqual(status, 0)
        self.assertIn("probe PASS, no markers from 31 rules", out)

    def test_one_violation_fails(self):
        status, out, _ = judged(CASES / "antenna_one_violation.lyrdb", "probe")
        self.assertEqual(status, antenna.VIOLATIONS)
        self.assertIn("antenna: Ant.b_Metal1 1 marker, first at (0.9,0;1.1,1) in cell probe", out)
        self.assertIn("probe FAIL, 1 marker of 1 rule", out)

    def test_two_rules_in_either_order(self):
        for name in ("antenna_two_rules.lyrdb", "antenna_two_rules_swapped.lyrdb"):
            with self.subTest(name=name):
                status, out, _ = judged(CASES / name, "probe")
                self.assertEqual(status, antenna.VIOLATIONS)
                lines = out.splitlines()
                self.assertEqual(lines[0], "antenna: Ant.a 2 markers, first at (40.9,-0.5;41.1,0) in cell probe")
                self.assertEqual(lines[1], "antenna: Ant.b_Metal1 1 marker, first at (0.9,0;1.1,1) in cell probe")
                self.assertIn("probe FAIL, 3 markers of 2 rules", lines[2])

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, out, err = judged(Path(folder) / "none.lyrdb", "probe")
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("is missing", err)
        self.assertIn("FAIL, not checked", out)

    def test_empty_file_fails(self):
        # An empty file cannot carry the comment of a committed case, so it is written here.
        with tempfile.TemporaryDirectory() as folder:
            for text in ("", "\n  \n"):
                path = Path(folder) / "empty.lyrdb"
                path.write_text(text)
                with self.subTest(text=text):
                    status, _, err = judged(path, "probe")
                    self.assertEqual(status, antenna.NOT_CHECKED)
                    self.assertIn("is empty", err)

    def test_report_without_element_fails(self):
        status, _, err = judged(CASES / "antenna_comment_only.lyrdb", "probe")
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("is not XML", err)

    def test_garbled_file_fails(self):
        status, _, err = judged(CASES / "antenna_garbled.lyrdb", "probe")
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("is not XML", err)

    def test_report_without_antenna_categories_fails(self):
        status, _, err = judged(CASES / "antenna_other_deck.lyrdb", "probe")
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("lacks 31 of the 31 antenna rules", err)

    def test_report_without_one_category_fails(self):
        status, _, err = judged(CASES / "antenna_missing_rule.lyrdb", "probe")
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("lacks 1 of the 31 antenna rules: Ant.i", err)

    def test_other_top_cell_fails(self):
        status, _, err = judged(CASES / "antenna_clean.lyrdb", "reset_stack")
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("top cell 'probe', not 'reset_stack'", err)

    def test_item_without_rule_fails(self):
        text = (CASES / "antenna_one_violation.lyrdb").read_text()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "norule.lyrdb"
            path.write_text(text.replace("<category>'Ant.b_Metal1'</category>", "<category/>"))
            status, _, err = judged(path, "probe")
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("item 1 without a rule", err)

    def test_item_without_shape_still_fails(self):
        text = (CASES / "antenna_one_violation.lyrdb").read_text()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noshape.lyrdb"
            path.write_text(text.replace("<value>polygon: (0.9,0;0.9,1;1.1,1;1.1,0)</value>", ""))
            status, out, _ = judged(path, "probe")
        self.assertEqual(status, antenna.VIOLATIONS)
        self.assertIn("Ant.b_Metal1 1 marker, first at no shape given", out)

    def test_failed_runner_with_clean_report_fails(self):
        status, _, err = judged(CASES / "antenna_clean.lyrdb", "probe", status=1, log="runner.log")
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("exit status 1 though its report is clean", err)

    def test_failed_runner_without_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, _, err = judged(Path(folder) / "none.lyrdb", "probe", status=1, log="runner.log")
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("exit status 1 and wrote no report", err)


class Runner(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name)
        self.gds = self.path / "probe.gds"
        draw(self.gds, (0.6, 0.6))

    def argv(self, **options):
        return [str(self.gds), "probe", "--folder", str(self.path / "run"),
                *(f"--{name}={value}" for name, value in options.items())]

    def test_missing_kit_fails(self):
        status, out, err = checked(self.argv(), {"PDK_ROOT": str(self.path / "nokit")})
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("not found", err)
        self.assertIn("probe FAIL, not checked", out)

    def test_unset_kit_fails(self):
        with mock.patch.dict(os.environ):
            os.environ.pop("PDK_ROOT", None)
            status, _, err = checked(self.argv())
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("PDK_ROOT is not set", err)

    def test_missing_klayout_fails(self):
        with mock.patch.object(antenna.shutil, "which", return_value=None):
            status, _, err = checked(self.argv())
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("klayout is not on PATH", err)

    def test_missing_python_fails(self):
        status, _, err = checked(self.argv(), {"PYTHON_EXE": str(self.path / "nopython")})
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("cannot start", err)

    def test_missing_layout_fails(self):
        self.gds.unlink()
        status, _, err = checked(self.argv())
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("is missing", err)

    def test_stale_report_is_not_read(self):
        environment = stand_in_kit(self.folder.name, "import sys\nsys.exit(0)\n")
        stale = antenna.report_path(self.gds, "probe", self.path / "run")
        stale.parent.mkdir()
        stale.write_text((CASES / "antenna_clean.lyrdb").read_text())
        status, _, err = checked(self.argv(), environment)
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("is missing", err)

    def test_time_out_ends_the_run(self):
        # The stand-in starts a child as the kit's runner starts KLayout, and both must be ended.
        child = self.path / "child.pid"
        environment = stand_in_kit(self.folder.name, "\n".join([
            "import subprocess, time",
            "process = subprocess.Popen(['sleep', '60'])",
            f"open({str(child)!r}, 'w').write(str(process.pid))",
            "time.sleep(60)", ""]))
        start = time.monotonic()
        status, out, err = checked(self.argv(timeout=2), environment)
        self.assertLess(time.monotonic() - start, 30)
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("did not finish within 2 s", err)
        self.assertIn("probe FAIL, not checked", out)
        pid = int(child.read_text())
        for _ in range(50):
            try:
                state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
            except FileNotFoundError:
                break
            if state == "Z":
                break
            time.sleep(0.1)
        else:
            self.fail(f"the runner's child {pid} still runs")


class KitRunner(unittest.TestCase):
    """The kit's own runner on small layouts, about 5 s a run."""

    def run_kit(self, plate, topcell="probe"):
        with tempfile.TemporaryDirectory() as folder:
            gds = Path(folder) / "probe.gds"
            draw(gds, plate)
            return checked([str(gds), topcell, "--folder", str(Path(folder) / "run")])

    def test_small_gate_passes(self):
        status, out, err = self.run_kit((0.6, 0.6))
        self.assertEqual(status, 0, out + err)
        self.assertIn("probe PASS, no markers from 31 rules", out)

    def test_large_plate_fails(self):
        # 30 um by 20 um of Metal1 on a 0.2 um2 gate is a ratio near 3000, past the limit of 200.
        status, out, err = self.run_kit((30, 20))
        self.assertEqual(status, antenna.VIOLATIONS, out + err)
        self.assertIn("antenna: Ant.b_Metal1 1 marker, first at (0.9,0;1.1,1) in cell probe", out)

    def test_unknown_top_cell_fails(self):
        status, out, err = self.run_kit((0.6, 0.6), topcell="nocell")
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("wrote no report", err)
        self.assertIn("nocell FAIL, not checked", out)


if __name__ == "__main__":
    unittest.main()
