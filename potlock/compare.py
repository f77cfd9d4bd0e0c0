"""One cell of the compiler's netlist against a reference written apart from it, matched by netgen."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

SETUP = Path(__file__).with_name("compare_setup.tcl")
MATCH = "Circuits match uniquely."

# a few seconds for the DAC; the limit only stops a hung netgen from holding make
TIMEOUT_S = 300

DIFFERENT = 1
NOT_COMPARED = 2


class CompareError(RuntimeError):
    pass


def gather(paths, cell, output):
    """Join netlist files into one, which must define the cell."""
    texts = []
    for path in paths:
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            raise CompareError(f"cannot read {path}: {error.strerror}") from None
        except UnicodeDecodeError:
            raise CompareError(f"{path} is not a text file") from None
    text = "\n".join(texts)
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", text, re.I | re.M):
        raise CompareError(f"no .subckt {cell} in {' '.join(str(path) for path in paths)}")
    output.write_text(text + "\n.end\n")
    return output


def run_netgen(first, second, cell, folder):
    """netgen's report of the comparison of cell in two netlist files, and its log."""
    netgen = shutil.which("netgen")
    if netgen is None:
        raise CompareError("netgen is not on PATH")
    report = folder / "netgen.out"
    report.unlink(missing_ok=True)
    command = [netgen, "-batch", "lvs", f"{first.name} {cell}", f"{second.name} {cell}", str(SETUP), report.name]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CompareError(f"netgen did not finish within {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "netgen.log").write_text(log)
    if result.returncode != 0:
        raise CompareError(f"netgen exited {result.returncode}; see {folder / 'netgen.log'}")
    if "errors reading the setup file" in log:
        raise CompareError(f"netgen could not read {SETUP.name}; see {folder / 'netgen.log'}")
    if not report.is_file():
        raise CompareError(f"netgen wrote no report {report}")
    return report.read_text(), log


def judge(report):
    """Whether the report is a unique match without property errors, and the lines that say otherwise."""
    finals = [line.split(":", 1)[1].strip() for line in report.splitlines() if line.startswith("Final result:")]
    if not finals:
        raise CompareError("netgen's report has no final result")
    differences = [line.strip() for line in report.splitlines()
                   if "**Mismatch**" in line or "property error" in line.lower()]
    matched = finals[-1] == MATCH and not any("property error" in line.lower() for line in differences)
    if not matched:
        differences.append(f"final result: {finals[-1]}")
    return matched, differences


def compare(reference, netlists, cell, folder):
    """Compare cell in the reference file with the compiler's netlist files; returns (matched, differences)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    first = gather([reference], cell, folder / "reference.spice")
    second = gather(netlists, cell, folder / "compiler.spice")
    report, _ = run_netgen(first, second, cell, folder)
    return judge(report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock.compare",
                                     description="Match one cell of the compiler's netlist with a reference in netgen.")
    parser.add_argument("reference", help="reference SPICE file, with the cell and its subcells")
    parser.add_argument("cell")
    parser.add_argument("netlists", nargs="+", help="the compiler's SPICE files that define the cell and its subcells")
    parser.add_argument("--folder", default="build/compare", help="where netgen runs and writes its report")
    arguments = parser.parse_args(argv)
    try:
        matched, differences = compare(arguments.reference, arguments.netlists, arguments.cell, arguments.folder)
    except CompareError as error:
        print(f"potlock.compare: {error}", file=sys.stderr)
        print(f"compare: {arguments.cell} FAIL, not compared")
        return NOT_COMPARED
    for line in differences:
        print(f"compare: {line}")
    verdict = "PASS, netgen matches it uniquely" if matched else "FAIL"
    print(f"compare: {arguments.cell} {verdict}, report {Path(arguments.folder) / 'netgen.out'}")
    return 0 if matched else DIFFERENT


if __name__ == "__main__":
    sys.exit(main())
