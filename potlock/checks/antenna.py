"""The kit's antenna rules on one top cell of a GDS."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from ..layout import tech

RUNNER = Path("libs.tech") / "klayout" / "tech" / "drc" / "run_drc.py"

# outputs of the kit's antenna deck, layout rules section 7.1
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
RULES = ("Ant.a", "Ant.c",
         *(f"Ant.{rule}_{metal}" for metal in METALS for rule in "be"),
         *(f"Ant.{rule}_{via}" for via in VIAS for rule in "df"),
         "Ant.g", "Ant.h", "Ant.i")

# reset_stack takes about 5 s, so this only stops a hung KLayout from holding make
TIMEOUT_S = 900

VIOLATIONS = 1
NOT_CHECKED = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"({NUMBER}),({NUMBER})")


class AntennaError(RuntimeError):
    pass


@dataclass
class Marker:
    cell: str
    location: str


# runner

def runner():
    try:
        path = tech.kit_root() / RUNNER
    except tech.KitError as error:
        raise AntennaError(str(error)) from None
    if not path.is_file():
        raise AntennaError(f"the kit's DRC runner {path} is missing")
    if shutil.which("klayout") is None:
        raise AntennaError("klayout is not on PATH, and the kit's runner calls it")
    return path


def command(gds, topcell, folder):
    python = os.environ.get("PYTHON_EXE") or sys.executable
    return [python, str(runner()), f"--path={gds}", f"--topcell={topcell}", "--antenna_only",
            f"--run_dir={folder}"]


def report_path(gds, topcell, folder):
    return Path(folder) / f"{Path(gds).stem}_{topcell}_antenna.lyrdb"


def run(gds, topcell, folder, timeout=TIMEOUT_S):
    """Run the kit's antenna deck; the report, the runner's exit status and our log of it."""
    gds = Path(gds).resolve()
    folder = Path(folder).resolve()
    if not gds.is_file():
        raise AntennaError(f"layout {gds} is missing")
    arguments = command(gds, topcell, folder)
    folder.mkdir(parents=True, exist_ok=True)

    # A report left by an earlier run must never be read as this run's, and KLayout appends to its log.
    report = report_path(gds, topcell, folder)
    report.unlink(missing_ok=True)
    report.with_suffix(".log").unlink(missing_ok=True)

    # The runner starts KLayout through a shell, so it runs in a process group of its own that a time-out
    # or an interrupt ends as a whole. An interrupt from the terminal no longer reaches KLayout itself.
    log = folder / f"{gds.stem}_{topcell}_runner.log"
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(arguments, stdout=handle, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, start_new_session=True)
        except OSError as error:
            raise AntennaError(f"cannot start {arguments[0]}: {error.strerror}") from None
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            stop(process)
            raise AntennaError(f"the runner did not finish within {timeout:g} s, see {log}") from None
        except BaseException:
            stop(process)
            raise
    return report, status, log


def stop(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


# report

def location(item):
    for value in item.iterfind("values/value"):
        text = (value.text or "").strip()
        if text.startswith("["):
            continue
        points = [(float(x), float(y)) for x, y in POINT.findall(text)]
        if points:
            xs, ys = [x for x, _ in points], [y for _, y in points]
            return f"({min(xs):g},{min(ys):g};{max(xs):g},{max(ys):g})"
    return "no shape given"


def read_report(path, topcell=None):
    """Markers by rule from a KLayout report database of the antenna deck."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"report {path} is missing")
    if not path.read_bytes().strip():
        raise AntennaError(f"report {path} is empty")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"report {path} is not XML: {error}") from None
    if root.tag != "report-database":
        raise AntennaError(f"report {path} is not a KLayout report database")

    found = (root.findtext("top-cell") or "").strip()
    if topcell is not None and found != topcell:
        raise AntennaError(f"report {path} is for top cell '{found}', not '{topcell}'")

    names = {(category.findtext("name") or "").strip() for category in root.iterfind("categories/category")}
    missing = [rule for rule in RULES if rule not in names]
    if missing:
        raise AntennaError(f"report {path} lacks {len(missing)} of the {len(RULES)} antenna rules: "
                           + " ".join(missing))

    items = root.find("items")
    if items is None:
        raise AntennaError(f"report {path} has no items section")
    markers = {}
    for number, item in enumerate(items.iterfind("item"), 1):
        # KLayout quotes a category name that holds a dot
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise AntennaError(f"report {path} has item {number} without a rule")
        markers.setdefault(rule, []).append(Marker((item.findtext("cell") or "").strip(), location(item)))
    return markers


def ordered(markers):
    known = [rule for rule in RULES if rule in markers]
    return known + sorted(rule for rule in markers if rule not in RULES)


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def describe(markers):
    lines = []
    for rule in ordered(markers):
        first = markers[rule][0]
        lines.append(f"antenna: {rule} {plural(len(markers[rule]), 'marker')}, "
                     f"first at {first.location} in cell {first.cell or 'unnamed'}")
    return lines


def judge(report, topcell=None, status=0, log=None, seconds=None):
    """Print the markers and a one-line summary of one report; the exit status."""
    name = topcell or "layout"
    took = "" if seconds is None else f" in {seconds:.1f} s"
    try:
        markers = read_report(report, topcell)
    except AntennaError as error:
        if status != 0 and not Path(report).is_file():
            error = AntennaError(f"the runner failed with exit status {status} and wrote no report, see {log}")
        print(f"antenna: {error}", file=sys.stderr)
        print(f"antenna: {name} FAIL, not checked{took}")
        return NOT_CHECKED

    for line in describe(markers):
        print(line)
    if markers:
        total = sum(len(found) for found in markers.values())
        print(f"antenna: {name} FAIL, {plural(total, 'marker')} of {plural(len(markers), 'rule')}{took}, "
              f"report {report}")
        return VIOLATIONS

    # The runner exits 1 on violations too, so a failure with a clean report is a broken run.
    if status != 0:
        print(f"antenna: the runner failed with exit status {status} though its report is clean, see {log}",
              file=sys.stderr)
        print(f"antenna: {name} FAIL, not checked{took}")
        return NOT_CHECKED
    print(f"antenna: {name} PASS, no markers from {len(RULES)} rules{took}, report {report}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock.checks.antenna",
                                     description="Run the kit's antenna rules on one top cell.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("topcell", help="top cell to check")
    parser.add_argument("--folder", default="build/antenna", help="folder for the runner's report and logs")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds before the run is stopped")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        report, status, log = run(arguments.gds, arguments.topcell, arguments.folder, arguments.timeout)
    except AntennaError as error:
        print(f"antenna: {error}", file=sys.stderr)
        print(f"antenna: {arguments.topcell} FAIL, not checked in {time.monotonic() - start:.1f} s")
        return NOT_CHECKED
    return judge(report, arguments.topcell, status, log, time.monotonic() - start)


if __name__ == "__main__":
    sys.exit(main())
