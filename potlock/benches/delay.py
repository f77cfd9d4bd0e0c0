"""The delay bench: one mismatch sample's settled delay from pulse peak to the rising edge of out."""

import argparse
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import codes, design, model, spice
from . import counters, lock, warm

ROOT = Path(__file__).resolve().parent.parent.parent
FOLDER = ROOT / "build" / "benches" / "delay"
COMMAND = "python3 -m potlock.benches.delay"

CHARGE_FC = lock.CHARGE_FC
WINDOW_PERIODS = 64

# INV1's trip point from a DC sweep of in on the sample's own macro
TRIP_FROM_V = 0.2
TRIP_TO_V = 1.0
TRIP_STEP_V = 0.002
TRIP_TRACE = "trip.txt"
TRIP_NAMES = ["v-sweep", "v(in)", "v(xdut.n1)"]


class DelayError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sample:
    delay_s: float
    nominal_s: float
    spread_ps: float
    vauto: float
    delay_left_s: float
    trip_v: float
    margin_v: float

    @property
    def offset_s(self):
        return self.delay_s - self.nominal_s


def nominal(corner, path=codes.CODES):
    """The corner's settled delay from the long cold start, s."""
    return warm.settled_point(corner, path)["delay_ps"] * 1e-12


def count_start(stretch):
    return warm.window_start(stretch) + (stretch - 1) * WINDOW_PERIODS * model.PERIOD_S


def stop_s(stretch):
    return warm.window_start(stretch) + (WINDOW_PERIODS * stretch + 3) * model.PERIOD_S


# INV1's trip point

def trip_deck(header, netlist, vdd, code, vauto, writer=COMMAND):
    """The macro with in swept by a source, so that INV1's trip point carries the sample's own mismatch.

    The deck holds every device of the bench's decks in the same order, so that each draws the same
    mismatch as in the sample's transient runs.
    """
    return "\n".join([f"* trip point of INV1 in the macro, vauto held at {vauto:.4f} V, written by {writer}",
                      *warm.circuit(header, netlist, vdd, code, CHARGE_FC),
                      f"Vhold xdut.vauto 0 {vauto:.6f}",
                      "Vforce in 0 0",
                      ".control",
                      f"dc vforce {TRIP_FROM_V:g} {TRIP_TO_V:g} {TRIP_STEP_V:g}",
                      "set wr_vecnames",
                      "set wr_singlescale",
                      "option numdgt=10",
                      f"wrdata {TRIP_TRACE} {' '.join(TRIP_NAMES[1:])}",
                      ".endc",
                      ".end",
                      ""])


def trip_point(sweep, output):
    """Where INV1's output crosses its input on the way down, V."""
    sweep, output = np.asarray(sweep, dtype=float), np.asarray(output, dtype=float)
    if sweep.size < 2 or sweep.size != output.size:
        raise counters.MeasureError("the trip sweep holds too few points")
    difference = output - sweep
    crossings = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
    if crossings.size != 1:
        raise counters.MeasureError(f"INV1's output crosses its input {crossings.size} times in the sweep "
                                    f"from {sweep[0]:g} V to {sweep[-1]:g} V, not once")
    index = crossings[0]
    share = difference[index] / (difference[index] - difference[index + 1])
    return float(sweep[index] + share * (sweep[index + 1] - sweep[index]))


def read_trip(path):
    trace = counters.read_trace(path, TRIP_NAMES)
    return trip_point(trace["v(in)"], trace["v(xdut.n1)"])


# measures

def margin(time, v_in, peaks, span, trip_v):
    """Mean of Vm less v(in) at the starts of the pulses in the window, V."""
    starts = peaks[(peaks > span.open_s) & (peaks < span.close_s)] - counters.PULSE_RISE_S
    if not starts.size:
        raise counters.MeasureError("no pulse in the window")
    return float(trip_v - np.mean(np.interp(starts, time, v_in)))


def judge(result, settle):
    """Why a sample's delay cannot be taken, or nothing."""
    if result.count_difference:
        return f"not locked: {result.pulse_count} pulses and {result.edge_count} edges in the window"
    if abs(settle.delay_left_s) > warm.SETTLE_LIMIT_S:
        return (f"not settled: {settle.delay_left_s * 1e12:.2f} ps of delay is still to settle "
                f"({settle.vauto_left * 1e3:.2f} mV of vauto), more than {warm.SETTLE_LIMIT_S * 1e12:g} ps "
                f"after {warm.FREE_ATTEMPTS} free runs")
    return ""


def run(bench, nominal_s, stretch=1, step_s=warm.STEP_S, report=print):
    """One sample: its own balance, a settled free run counted over 64 periods, and INV1's trip point."""
    runs = warm.Warm(bench, COMMAND, stretch)
    found = runs.balance("balance", CHARGE_FC, warm.settled_vauto(bench.corner))
    trace, span, result, settle, preset = runs.settled_free("count", "delay bench", CHARGE_FC, found,
                                                            stop_s(stretch), count_start(stretch), WINDOW_PERIODS,
                                                            step_s=step_s)
    failure = judge(result, settle)
    if failure:
        raise DelayError(failure)

    folder = bench.folder / "trip"
    spice.run(folder, "trip", trip_deck(bench.header_path(folder), bench.netlist, bench.vdd, bench.code,
                                        found.vauto), dict(bench.files))
    trip_v = read_trip(folder / TRIP_TRACE)

    peaks = counters.pulse_times(trace["time"], trace["v(shape)"])
    sample = Sample(float(np.mean(result.delays_s)), nominal_s, result.phase_spread_ps, settle.vauto,
                    settle.delay_left_s, trip_v, margin(trace["time"], trace["v(in)"], peaks, span, trip_v))
    report(f"delay: balance {found.vauto:.4f} V from {len(found.points)} held runs, preset {preset:.4f} V, "
           f"{runs.runs} runs")
    return sample


def figures(sample, code):
    return [f"pulse_to_edge_ps = {sample.offset_s * 1e12:.6g}",
            f"delay_ps = {sample.delay_s * 1e12:.6g}",
            f"phase_spread_ps = {sample.spread_ps:.6g}",
            f"vauto_v = {sample.vauto:.6g}",
            f"settle_left_ps = {sample.delay_left_s * 1e12:.4g}",
            f"trip_mv = {sample.trip_v * 1e3:.6g}",
            f"trip_margin_mv = {sample.margin_v * 1e3:.6g}",
            f"dac_code = {code}"]


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Delay bench: one sample's settled pulse-to-edge "
                                     "delay less the nominal.")
    parser.add_argument("--corner", help="run at design time at this corner, outside signoff")
    parser.add_argument("--netlist", default=str(lock.SCHEMATIC))
    parser.add_argument("--folder")
    parser.add_argument("--header", help="at design time, a header of our own in place of the kit's nominal one")
    parser.add_argument("--step-ps", type=float, help="printing step instead of 10 ps, to check the step")
    parser.add_argument("--stretch", type=int, default=1, help="make every settle this many times longer")
    arguments = parser.parse_args(argv)
    environment = os.environ if environment is None else environment

    start, cpu = time.monotonic(), spice.cpu_seconds()
    try:
        if arguments.stretch < 1:
            raise DelayError(f"--stretch is {arguments.stretch}, and it must be 1 or more")
        if arguments.corner:
            header = Path(arguments.header).resolve() if arguments.header else None
            bench = lock.at_corner(arguments.corner, arguments.folder or FOLDER / arguments.corner, arguments.netlist,
                                   header)
        else:
            if arguments.folder is not None or arguments.header is not None:
                raise DelayError("--folder and --header need --corner")
            bench, _ = lock.from_signoff(environment)
        step_s = warm.STEP_S if arguments.step_ps is None else arguments.step_ps * 1e-12
        sample = run(bench, nominal(bench.corner), arguments.stretch, step_s)
    except (DelayError, lock.BenchError, warm.WarmError, spice.SpiceError, design.DesignError, codes.CodesError,
            counters.MeasureError) as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1

    for line in figures(sample, bench.code):
        print(line)
    seed = environment.get("SIGNOFF_SEED") or "none, no mismatch"
    print(f"delay: corner {bench.corner}, seed {seed}, delay {sample.delay_s * 1e12:.2f} ps against the nominal "
          f"{sample.nominal_s * 1e12:.2f} ps, {time.monotonic() - start:.0f} s, "
          f"{spice.cpu_seconds() - cpu:.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
