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


# markers as the kit's runner writes them; KLayout quotes a category name that holds a dot
ITEM = """  <item>
   <category>'{rule}'</category>
   <cell>probe</cell>
   <values>
    <value>polygon: {polygon}</value>
   </values>
  </item>
"""
METAL1_MARKER = ("Ant.b_Metal1", "(0.9,0;0.9,1;1.1,1;1.1,0)")
POLY_MARKERS = [("Ant.a", "(40.9,-0.5;40.9,0;41.1,0;41.1,-0.5)"),
                ("Ant.a", "(40.9,1;40.9,2;35,2;35,10;50,10;50,2;41.1,2;41.1,1)")]


def report_text(markers=(), rules=antenna.RULES, top="probe"):
    """A report in the layout of the kit's antenna runner, with the given rules and markers."""
    categories = "".join(f"  <category><name>{rule}</name><description>7.1 {rule}</description>"
                         "<categories/></category>\n" for rule in rules)
    items = "".join(ITEM.format(rule=rule, polygon=polygon) for rule, polygon in markers)
    return (f"<report-database>\n <top-cell>{top}</top-cell>\n <categories>\n{categories} </categories>\n"
            f" <items>\n{items} </items>\n</report-database>\n")


class Reports:
    """Report files written into a temporary folder for one test."""

    def __init__(self, test):
        folder = tempfile.TemporaryDirectory()
        test.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path


def stand_in_kit(folder, script):
    """A kit folder whose DRC runner is the given Python script."""
    runner = Path(folder) / "kit" / tech.KIT / antenna.RUNNER
    runner.parent.mkdir(parents=True)
    runner.write_text(script)
    return {"PDK_ROOT": str(Path(folder) / "kit"), "PYTHON_EXE": sys.executable}


class Report(unittest.TestCase):
    def setUp(self):
        self.reports = Reports(self)
        self.clean = self.reports.write("clean.lyrdb", report_text())
        self.one = self.reports.write("one.lyrdb", report_text([METAL1_MARKER]))

    def test_clean_passes(self):
        self.assertEqual(antenna.read_report(self.clean, "probe"), {})
        status, out, _ = judged(self.clean, "probe")
        self.assertEqual(status, 0)
        self.assertIn("probe PASS, no markers from 31 rules", out)

    def test_one_violation_fails(self):
        status, out, _ = judged(self.one, "probe")
        self.assertEqual(status, antenna.VIOLATIONS)
        self.assertIn("antenna: Ant.b_Metal1 1 marker, first at (0.9,0;1.1,1) in cell probe", out)
        self.assertIn("probe FAIL, 1 marker of 1 rule", out)

    def test_two_rules_in_either_order(self):
        for name, markers in (("two.lyrdb", POLY_MARKERS + [METAL1_MARKER]),
                              ("swapped.lyrdb", [METAL1_MARKER] + POLY_MARKERS)):
            with self.subTest(name=name):
                status, out, _ = judged(self.reports.write(name, report_text(markers)), "probe")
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
        for text in ("", "\n  \n"):
            with self.subTest(text=text):
                status, _, err = judged(self.reports.write("empty.lyrdb", text), "probe")
                self.assertEqual(status, antenna.NOT_CHECKED)
                self.assertIn("is empty", err)

    def test_report_without_element_fails(self):
        status, _, err = judged(self.reports.write("comment.lyrdb", "<!-- no report element -->\n"), "probe")
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("is not XML", err)

    def test_garbled_file_fails(self):
        cut = report_text()[:900]
        status, _, err = judged(self.reports.write("garbled.lyrdb", cut), "probe")
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("is not XML", err)

    def test_report_without_antenna_categories_fails(self):
        other = self.reports.write("other.lyrdb", report_text(rules=["Act.a", "Gat.a", "M1.a"]))
        status, _, err = judged(other, "probe")
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("lacks 31 of the 31 antenna rules", err)

    def test_report_without_one_category_fails(self):
        short = self.reports.write("short.lyrdb", report_text(rules=[rule for rule in antenna.RULES
                                                                     if rule != "Ant.i"]))
        status, _, err = judged(short, "probe")
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("lacks 1 of the 31 antenna rules: Ant.i", err)

    def test_other_top_cell_fails(self):
        status, _, err = judged(self.clean, "reset_stack")
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("top cell 'probe', not 'reset_stack'", err)

    def test_item_without_rule_fails(self):
        text = self.one.read_text().replace("<category>'Ant.b_Metal1'</category>", "<category/>")
        status, _, err = judged(self.reports.write("norule.lyrdb", text), "probe")
        self.assertEqual(status, antenna.NOT_CHECKED)
        self.assertIn("item 1 without a rule", err)

    def test_item_without_shape_still_fails(self):
        text = self.one.read_text().replace("<value>polygon: (0.9,0;0.9,1;1.1,1;1.1,0)</value>", "")
        status, out, _ = judged(self.reports.write("noshape.lyrdb", text), "probe")
        self.assertEqual(status, antenna.VIOLATIONS)
        self.assertIn("Ant.b_Metal1 1 marker, first at no shape given", out)

    def test_failed_runner_with_clean_report_fails(self):
        status, _, err = judged(self.clean, "probe", status=1, log="runner.log")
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
        stale.write_text(report_text())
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
