"""The harmonic test: the receiver, started in a divide-by-two state, must leave it and lock."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import codes, design, model, spice
from . import counters, lock

ROOT = Path(__file__).resolve().parent.parent.parent
FOLDER = ROOT / "build" / "benches" / "harmonic"
COMMAND = "python -m potlock.benches.harmonic"

CHARGES_FC = (10, 5)
PRESETS = {"above": 0.05, "below": -0.05}
HELD_PERIODS = 10

# Equal counts alone also pass a ring that slips against the pulses, so a run must hold the lock_phase row too.
PHASE_SPREAD_PS = 25

# The switch closes 200 ps before every second pulse, while a locked loop still holds reset high
# from the pulse before, and opens 150 ps after it, once the reset branch has taken the pulse's charge.
HOLD_LEAD_S = 200e-12
HOLD_LAG_S = 150e-12
HOLD_RAMP_S = 5e-12

# others share the machine
WORKERS = 4


def held_starts(periods=HELD_PERIODS):
    """Starts of the pulses that land while the switch holds reset high: every second one, the first left free."""
    return [index * model.PERIOD_S for index in range(1, periods, 2)]


def switch_lines(starts=None):
    starts = held_starts() if starts is None else starts
    points = [(0.0, 0)]
    for start in starts:
        points += [(start - HOLD_LEAD_S - HOLD_RAMP_S, 0), (start - HOLD_LEAD_S, 1), (start + HOLD_LAG_S, 1),
                   (start + HOLD_LAG_S + HOLD_RAMP_S, 0)]
    shape = " ".join(f"{moment * 1e12:.6g}p {level}" for moment, level in points)
    return [f"Vheld held 0 PWL({shape})",
            "Sheld xdut.reset vdd held 0 holdswitch",
            ".model holdswitch sw vt=0.5 vh=0.1 ron=50 roff=1e12"]


def seed_edges(trace, vdd, periods=HELD_PERIODS):
    """Rising edges of out in the held periods; fewer than the pulses there shows skipped pulses."""
    edges = counters.rising_edges(trace["time"], trace["v(out)"], vdd / 2)
    return int(np.count_nonzero(edges < periods * model.PERIOD_S))


def verdict(count_difference, spread_ps, edges, periods=HELD_PERIODS):
    """Whether the run shows a seeded state left for lock; a run whose seed skipped no pulse tests nothing."""
    if edges >= periods:
        return "not seeded"
    if count_difference == 0 and spread_ps is not None and spread_ps <= PHASE_SPREAD_PS:
        return "locked"
    return "not locked"


def one(job):
    corner_name, corner, charge, preset_name, code, vauto, netlist_path, folder = job
    preset = vauto + PRESETS[preset_name]
    started = time.monotonic()
    try:
        bench = lock.Bench(corner_name, corner["vdd"], code, folder, netlist_path, section=corner["section"],
                           temp=corner["temp"])
        trace, trip_v, _ = bench.run(f"harmonic test, {charge:g} fC, vauto preset {preset_name} at {preset:.4f} V",
                                     charge_fc=charge, preset=preset, extra=switch_lines(), writer=COMMAND)
        found, failed = lock.measure(trace, corner["vdd"], trip_v)
        edges = seed_edges(trace, corner["vdd"])
    except (lock.BenchError, spice.SpiceError, counters.MeasureError, design.DesignError) as error:
        return {"error": str(error), "seconds": time.monotonic() - started}
    return {"count_difference": found.get("count_difference"), "phase_spread_ps": found.get("phase_spread_ps"),
            "failed": failed, "edges": edges, "preset_v": preset, "seconds": time.monotonic() - started}


def row(corner, charge, preset_name, code, result):
    if "error" in result:
        return [corner, f"{charge:g}", preset_name, str(code), "", "", "", "", f"error: {result['error']}"]
    spread = result["phase_spread_ps"]
    difference = result["count_difference"]
    state = "failed" if difference is None else verdict(difference, spread, result["edges"])
    return [corner, f"{charge:g}", f"{preset_name} ({result['preset_v']:.4f} V)", str(code),
            "" if difference is None else str(difference), "" if spread is None else f"{spread:.2f}",
            str(result["edges"]), f"{result['seconds']:.0f}", state]


HEADINGS = ["corner", "charge (fC)", "vauto preset", "code", "count_difference", "phase_spread_ps",
            "out edges, first 10 periods", "run (s)", "result"]


def table(rows):
    """A simple reStructuredText table."""
    widths = [max(len(line[column]) for line in [HEADINGS, *rows]) for column in range(len(HEADINGS))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(HEADINGS, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in rows]
    return "\n".join([*lines, rule])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Harmonic test: start in divide-by-two, then lock.")
    parser.add_argument("--corners", nargs="+", help="default: every corner of the specification")
    parser.add_argument("--charges", nargs="+", type=float, default=list(CHARGES_FC))
    parser.add_argument("--netlist", default=str(lock.SCHEMATIC))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        corners = spice.corners()
        names = arguments.corners or list(corners)
        unknown = [name for name in names if name not in corners]
        if unknown:
            raise lock.BenchError(f"the specification has no corner {', '.join(unknown)}")
        if not Path(arguments.netlist).is_file():
            raise lock.BenchError(f"the netlist {arguments.netlist} does not exist; make build writes the schematic")
        for charge in arguments.charges:
            if not lock.pulses.path(charge).is_file():
                raise lock.BenchError(f"no pulse train {lock.pulses.path(charge)}; write it with "
                                      f"{lock.pulses.COMMAND}")
        jobs = []
        for name in names:
            code, vauto = lock.setting(name)
            for charge in arguments.charges:
                for preset_name in PRESETS:
                    folder = Path(arguments.folder) / f"{name}_{charge:g}fc_{preset_name}"
                    jobs.append((name, corners[name], charge, preset_name, code, vauto, arguments.netlist, folder))
    except (lock.BenchError, spice.SpiceError, codes.CodesError) as error:
        print(f"harmonic: {error}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        results = list(pool.map(one, jobs))

    rows = [row(job[0], job[2], job[3], job[4], result) for job, result in zip(jobs, results)]
    print(table(rows))
    for job, result in zip(jobs, results):
        for name, reason in result.get("failed", {}).items():
            if name in ("count_difference", "phase_spread_ps"):
                print(f"harmonic: {job[0]} {job[2]:g} fC {job[3]}: {name} cannot be measured: {reason}")
    passed = sum(1 for line in rows if line[-1] == "locked")
    print(f"harmonic: {passed} of {len(rows)} runs left the divide-by-two state and locked, "
          f"{time.monotonic() - start:.0f} s")
    return 0 if passed == len(rows) else 1


if __name__ == "__main__":
    sys.exit(main())
