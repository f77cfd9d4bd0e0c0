"""The settled operating point of each corner's committed code, from a long cold start, at design time."""

import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import codes, model, spice
from . import counters, lock

ROOT = Path(__file__).resolve().parent.parent.parent
FOLDER = ROOT / "build" / "settled"
COMMAND = "python -m potlock.benches.settled"

# The duty loop's time constant is 40 ns to 150 ns on the extracted macro, so the last three
# windows of 64 periods before 900 ns show how much is still to come. Past about 950 ns ngspice 45
# sets the repeating PWL of the pulse train to vdd at some pulse starts, which injects charge, so
# the run stops short of that.
STOP_S = 900e-9
WINDOW_PERIODS = 64
WINDOWS = 3

# the settling bands of design review T3
SETTLE_BAND_MV = 10
SETTLE_BAND_PS = 1

VAUTO = "v(xdut.vauto)"
VECTORS = ("time", "v(shape)", "v(out)", VAUTO)


class SettledError(RuntimeError):
    pass


@dataclass(frozen=True)
class Settled:
    vauto: float
    delay_s: float
    vauto_left: float
    delay_left_s: float
    spread_s: float


@dataclass(frozen=True)
class Periods:
    starts_s: np.ndarray
    vautos: np.ndarray
    edge_counts: np.ndarray
    delays_s: np.ndarray


def left(means):
    """What is still to come after the last of three equally spaced means of a decaying sequence.

    A first-order loop decays geometrically, so Aitken's extrapolation gives the remainder. A
    ratio at or above 1 means the sequence is not settling; a ratio at or below 0 means the steps
    are noise, and the last step is then taken as the bound.
    """
    first, second, third = means
    step, previous = third - second, second - first
    if previous == 0:
        return 0.0 if step == 0 else step
    ratio = step / previous
    if ratio >= 1:
        raise SettledError(f"the means {first:.6g}, {second:.6g}, {third:.6g} do not converge")
    if ratio <= 0:
        return step
    return step * ratio / (1 - ratio)


def vectors(trace):
    missing = [name for name in VECTORS if name not in trace]
    if missing:
        raise SettledError(f"the trace has no {', '.join(missing)}")
    return [np.asarray(trace[name], dtype=float) for name in VECTORS]


def measure(trace, vdd, stop_s=STOP_S):
    """Means of vauto and of the pulse-to-edge delay over the last windows, and what is still to come."""
    vectors(trace)
    time = trace["time"]
    peaks = counters.pulse_times(time, trace["v(shape)"])
    edges = counters.rising_edges(time, trace["v(out)"], vdd / 2)
    period = model.PERIOD_S
    last_start = stop_s - (WINDOW_PERIODS + 3) * period

    vautos, delays, spread = [], [], 0.0
    for index in reversed(range(WINDOWS)):
        span = counters.window(peaks, edges, last_start - index * WINDOW_PERIODS * period, WINDOW_PERIODS, period)
        result = counters.count(peaks, edges, span)
        if result.count_difference:
            raise SettledError(f"the window from {span.open_s * 1e9:.1f} ns counts {result.pulse_count} pulses "
                               f"and {result.edge_count} edges, so the receiver is not locked")
        vautos.append(counters.average(time, trace["v(xdut.vauto)"], span))
        delays.append(float(np.mean(result.delays_s)))
        spread = result.phase_spread_ps * 1e-12
    return Settled(vautos[-1], delays[-1], left(vautos), left(delays), spread)


def periods(trace, vdd):
    """Mean vauto and pulse-to-edge delay of every period from one pulse peak to the next.

    A period without exactly one rising edge of out has no delay (nan).
    """
    time, shape, out, vauto = vectors(trace)
    peaks = counters.pulse_times(time, shape)
    edges = counters.rising_edges(time, out, vdd / 2)
    if peaks.size < 2:
        raise SettledError(f"the trace holds {peaks.size} pulses, so no whole period")

    # mean vauto from the running integral
    integral = np.concatenate([[0.0], np.cumsum((vauto[:-1] + vauto[1:]) / 2 * np.diff(time))])
    at_peaks = np.interp(peaks, time, integral)
    vautos = np.diff(at_peaks) / np.diff(peaks)

    # edges of each period
    owners = np.searchsorted(peaks, edges, side="left") - 1
    kept = (owners >= 0) & (owners < peaks.size - 1)
    owners, paired = owners[kept], edges[kept]
    edge_counts = np.bincount(owners, minlength=peaks.size - 1)
    delays = np.full(peaks.size - 1, np.nan)
    single = edge_counts[owners] == 1
    delays[owners[single]] = paired[single] - peaks[owners[single]]
    return Periods(peaks[:-1], vautos, edge_counts, delays)


def settle_time(starts, deviations, band, unit, what, reference):
    """Start of the period from which every deviation lies within the band; nan lies outside."""
    outside = ~(np.abs(deviations) <= band)
    if outside.all():
        raise SettledError(f"the {what} of no period lies within {band} {unit} of the settled {reference}, "
                           "so it never settles")
    if np.isnan(deviations[-1]):
        raise SettledError(f"the last period, from {starts[-1] * 1e9:.2f} ns, does not have exactly one edge, "
                           f"so its {what} is not settled and the run ends before it settles")
    if outside[-1]:
        raise SettledError(f"the {what} of the last period, from {starts[-1] * 1e9:.2f} ns, lies "
                           f"{deviations[-1]:+.3f} {unit} from the settled {reference}, outside the {band} {unit} "
                           "band, so the run ends before it settles")
    late = np.flatnonzero(outside)
    return float(starts[late[-1] + 1] if late.size else starts[0])


def settling(trace, vdd, vauto, delay_s):
    """Times after which the mean vauto and the delay of every period stay within their bands."""
    found = periods(trace, vdd)
    vauto_s = settle_time(found.starts_s, (found.vautos - vauto) * 1e3, SETTLE_BAND_MV, "mV", "mean vauto",
                          f"{vauto:.4f} V")
    delay_s = settle_time(found.starts_s, (found.delays_s - delay_s) * 1e12, SETTLE_BAND_PS, "ps",
                          "pulse-to-edge delay", f"{delay_s * 1e12:.2f} ps")
    return vauto_s, delay_s


def run(corner, netlist, folder, revision):
    try:
        bench = lock.at_corner(corner, folder, netlist)
        trace, _, _ = bench.run("long cold start for the settled operating point", stop_s=STOP_S)
    except lock.BenchError as error:
        raise SettledError(str(error)) from None
    found = measure(trace, bench.vdd)
    settle_vauto_s, settle_delay_s = settling(trace, bench.vdd, found.vauto, found.delay_s)
    record = {"vauto": round(found.vauto, 4),
              "delay_ps": round(found.delay_s * 1e12, 2),
              "vauto_left_mv": round(found.vauto_left * 1e3, 3),
              "delay_left_ps": round(found.delay_left_s * 1e12, 3),
              "settle_vauto_ns": round(settle_vauto_s * 1e9, 1),
              "settle_delay_ns": round(settle_delay_s * 1e9, 1),
              "settle_band_mv": SETTLE_BAND_MV,
              "settle_band_ps": SETTLE_BAND_PS,
              "run": (f"{COMMAND} at commit {revision} on the extracted netlist, cold start at code {bench.code} "
                      f"for {STOP_S * 1e9:g} ns, means over the last {WINDOW_PERIODS} periods")}
    return corner, record


def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SettledError("cannot name the commit: git rev-parse failed")
    return result.stdout.strip()


def write(records, path=codes.CODES):
    data = json.loads(Path(path).read_text())
    data["about"] = ("Committed DAC code of each corner, which every bench uses, with the vauto averaged over the "
                     "lock window of the lock search that chose it. Written by python -m potlock search from "
                     "lock and free-running runs on the extracted netlist; the runs are in design/code_search.json. "
                     f"The settled operating point of each code is written by {COMMAND} from a long cold start, and "
                     "a new search removes it.")
    for corner, record in records.items():
        if corner not in data["corners"]:
            raise SettledError(f"{path} has no corner {corner}")
        data["corners"][corner]["settled"] = record
    Path(path).write_text(json.dumps(data, indent=2) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Settled vauto and delay of each corner's "
                                     "committed code from a long cold start; writes design/codes.json.")
    parser.add_argument("--netlist", default="build/extracted/clock_receiver.spice")
    parser.add_argument("--corners", nargs="+", help="corners to run (default: all)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--folder", default=str(FOLDER))
    arguments = parser.parse_args(argv)
    try:
        names = arguments.corners or list(spice.corners())
        commit = revision()
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            records = dict(pool.map(lambda name: run(name, arguments.netlist, Path(arguments.folder) / name, commit),
                                    names))
        write(records)
    except (SettledError, spice.SpiceError, codes.CodesError, counters.MeasureError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    for corner, record in records.items():
        print(f"{corner:9s} vauto {record['vauto']:.4f} V ({record['vauto_left_mv']:+.3f} mV to come), "
              f"delay {record['delay_ps']:.2f} ps ({record['delay_left_ps']:+.3f} ps to come), "
              f"settled within {SETTLE_BAND_MV} mV at {record['settle_vauto_ns']:.1f} ns "
              f"and within {SETTLE_BAND_PS} ps at {record['settle_delay_ns']:.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
