"""The lock search over DAC codes on the extracted netlist, at design time only."""

import argparse
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import codes, spice
from .benches import free_running

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "search"
LOG = ROOT / "design" / "code_search.json"

BAND_MIDDLE_GHZ = sum(free_running.BAND_GHZ) / 2
PHASE_LIMIT_PS = 25

# first round: the committed code scaled by these factors
SPREAD = (0.5, 0.7, 1.0, 1.4, 2.0)

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class SearchError(RuntimeError):
    pass


def figures(output, where):
    found = {name: spice.number(value, f"{where}: {name}") for name, value in FIGURE.findall(output)}
    if not found:
        raise SearchError(f"{where} printed no figure")
    return found


def bench(module, arguments, where):
    result = subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        return None, result.stderr.strip().splitlines()[-1:] or [f"exit {result.returncode}"]
    return figures(result.stdout, where), None


class Search:
    """Runs of the lock and free-running benches, one thread each, kept by (corner, code)."""

    def __init__(self, netlist, jobs):
        self.netlist = Path(netlist).resolve()
        self.jobs = jobs
        self.results = {}

    def lock(self, corner, code):
        folder = FOLDER / corner / f"lock_{code}"
        found, error = bench("potlock.benches.lock", ["--corner", corner, "--code", str(code), "--netlist",
                                                      str(self.netlist), "--folder", str(folder)],
                             f"lock at {corner} code {code}")
        entry = {"code": code}
        if found is None:
            entry.update(locked=False, error=" ".join(error))
            return entry
        entry.update({name: found[name] for name in ("count_difference", "phase_spread_ps", "vauto_v",
                                                     "duty_percent") if name in found})
        entry["locked"] = found["count_difference"] == 0 and found["phase_spread_ps"] <= PHASE_LIMIT_PS
        return entry

    def evaluate(self, corner, code, dark=True):
        key = (corner, code)
        if key in self.results and (not dark or "frequency_ghz" in self.results[key]):
            return self.results[key]
        entry = self.results.get(key) or self.lock(corner, code)
        if dark and "vauto_v" in entry:
            folder = FOLDER / corner / f"dark_{code}"
            found, error = bench("potlock.benches.free_running",
                                 ["--corner", corner, "--code", str(code), "--vauto", f"{entry['vauto_v']:.4f}",
                                  "--netlist", str(self.netlist), "--folder", str(folder)],
                                 f"free-running at {corner} code {code}")
            entry["frequency_ghz"] = found["frequency_ghz"] if found else None
        self.results[key] = entry
        return entry

    def round(self, wanted, dark=True):
        wanted = sorted({(corner, code) for corner, code in wanted if 1 <= code <= 63})
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            list(pool.map(lambda item: self.evaluate(*item, dark=dark), wanted))

    def of(self, corner):
        return sorted((entry for (name, _), entry in self.results.items() if name == corner),
                      key=lambda entry: entry["code"])


def toward_middle(entries):
    """The code where the dark frequency would reach the band's middle, from the locking runs around it."""
    points = [(math.log(entry["code"]), entry["frequency_ghz"]) for entry in entries
              if entry.get("locked") and entry.get("frequency_ghz")]
    if not points:
        return None
    below = [point for point in points if point[1] <= BAND_MIDDLE_GHZ]
    above = [point for point in points if point[1] > BAND_MIDDLE_GHZ]
    if below and above:
        low = max(below, key=lambda point: point[1])
        high = min(above, key=lambda point: point[1])
        fraction = (BAND_MIDDLE_GHZ - low[1]) / (high[1] - low[1])
        return round(math.exp(low[0] + fraction * (high[0] - low[0])))
    nearest = min(points, key=lambda point: abs(point[1] - BAND_MIDDLE_GHZ))
    return round(math.exp(nearest[0]))


def chosen(entries):
    """The locking code whose dark frequency lies nearest the band's middle."""
    candidates = [entry for entry in entries if entry.get("locked") and entry.get("frequency_ghz")]
    if not candidates:
        return None
    return min(candidates, key=lambda entry: (round(abs(entry["frequency_ghz"] - BAND_MIDDLE_GHZ), 6), entry["code"]))


def end(entries, best, side):
    """The furthest locking code on one side of the chosen code, and the nearest failing code past it."""
    locked = [entry["code"] for entry in entries if entry["locked"] and (entry["code"] - best) * side >= 0]
    inside = max(locked, key=lambda code: code * side)
    failed = [entry["code"] for entry in entries if not entry["locked"] and (entry["code"] - inside) * side > 0]
    outside = min(failed, key=lambda code: code * side) if failed else (64 if side > 0 else 0)
    return inside, outside


def range_ends(search, corners):
    """Bisect each corner's locking range outward from its chosen code, assuming the range has no hole."""
    for _ in range(7):
        wanted = []
        for corner in corners:
            entries = search.of(corner)
            best = chosen(entries)
            if best is None:
                continue
            for side in (-1, 1):
                inside, outside = end(entries, best["code"], side)
                if abs(outside - inside) > 1:
                    wanted.append((corner, (inside + outside) // 2))
        if not wanted:
            return
        search.round(wanted, dark=False)


def locking_range(entries, best):
    return [end(entries, best["code"], -1)[0], end(entries, best["code"], 1)[0]]


def run(netlist, corners, jobs, commit):
    search = Search(netlist, jobs)
    committed = codes.load()

    # first round: the committed code and codes scaled around it
    search.round([(corner, max(1, min(63, round(committed[corner]["code"] * factor))))
                  for corner in corners for factor in SPREAD])

    # then toward the band's middle, twice
    for _ in range(2):
        wanted = []
        for corner in corners:
            centre = toward_middle(search.of(corner))
            if centre is not None:
                wanted += [(corner, centre - 1), (corner, centre), (corner, centre + 1)]
        search.round(wanted)
    range_ends(search, corners)

    entries = {}
    for corner in corners:
        runs = search.of(corner)
        best = chosen(runs)
        if best is None:
            raise SearchError(f"no code locked at {corner}; the committed code stays")
        entries[corner] = {
            "code": best["code"], "vauto": round(best["vauto_v"], 4), "locking_codes": locking_range(runs, best),
            "frequency_ghz": round(best["frequency_ghz"], 3),
            "run": (f"lock search (python -m potlock search) at commit {commit} on the extracted netlist, "
                    f"{len(runs)} codes run")}
    return entries, {corner: search.of(corner) for corner in corners}


def commit_name():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def write(entries, runs):
    data = json.loads(codes.CODES.read_text())
    data["about"] = ("Committed DAC code and vauto preset of each corner, which every bench uses. Written by "
                     "python -m potlock search from lock and free-running runs on the extracted netlist; "
                     "the runs are in design/code_search.json.")
    data["corners"].update(entries)
    codes.CODES.write_text(json.dumps(data, indent=2) + "\n")
    LOG.write_text(json.dumps({"about": "Runs of the lock search, written by python -m potlock search.",
                               "runs": runs}, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock search",
                                     description="Choose each corner's code by a lock search on the extracted "
                                                 "netlist and commit it to design/codes.json.")
    parser.add_argument("--netlist", default="build/extracted/clock_receiver.spice",
                        help="extracted netlist (signoff extract makes it)")
    parser.add_argument("--corners", nargs="+", help="corners to search (default: all)")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    arguments = parser.parse_args(argv)
    try:
        # every bench run would fail on a missing netlist, so stop before the first one
        if not Path(arguments.netlist).is_file():
            raise SearchError(f"the extracted netlist {arguments.netlist} is missing; signoff extract writes it")
        known = spice.corners()
        corners = arguments.corners or list(known)
        unknown = [name for name in corners if name not in known]
        if unknown:
            raise SearchError(f"the specification has no corner {', '.join(unknown)}")
        entries, runs = run(arguments.netlist, corners, arguments.jobs, commit_name())
        write(entries, runs)
    except (SearchError, codes.CodesError, spice.SpiceError) as error:
        print(f"potlock search: {error}", file=sys.stderr)
        return 1
    for corner, entry in entries.items():
        print(f"{corner:9s} code {entry['code']:2d} vauto {entry['vauto']:.3f} V dark {entry['frequency_ghz']:.3f} "
              f"GHz locking codes {entry['locking_codes'][0]} to {entry['locking_codes'][1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
