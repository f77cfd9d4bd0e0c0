"""The lock bench: a cold start under 10 fC pulses at 2.0 GHz, counted over 64 periods from 150 ns."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from .. import accuracy, codes, design, model, netlist, spice
from . import counters, pulses

ROOT = Path(__file__).resolve().parent.parent.parent
FOLDER = ROOT / "build" / "benches" / "lock"
SCHEMATIC = ROOT / "build" / "spice" / "clock_receiver.spice"
COMMAND = "python3 -m potlock.benches.lock"

CHARGE_FC = 10
WINDOW_START_S = 150e-9
WINDOW_PERIODS = 64

# The counters may move the window's close on by up to one period to keep it clear of the edges, and
# they need a whole pulse after it.
STOP_S = WINDOW_START_S + (WINDOW_PERIODS + 3) * model.PERIOD_S

# Checked once against a 2 ps run at tt on the schematic: the same counts, every delay within 0.4 ps,
# and a spread of 2.24 ps against 2.19 ps, in a quarter of the run time.
STEP_S = 10e-12

# A pulse counts towards lock_time_ns when its delay lies within half the lock_phase row's 25 ps of
# the window's median, so that a train locked by this measure also passes that row.
LOCK_SPREAD_S = 12.5e-12

TRACE = "lock.txt"
NAMES = ["time", "v(shape)", "v(in)", "v(out)", "v(xdut.reset)", "v(xdut.vauto)", "i(vdd)"]
FIGURES = ["count_difference", "phase_spread_ps", "lock_time_ns", "supply_current_ua", "duty_percent", "in_peak_v",
           "dac_code", "margin_in_mv", "margin_reset_ps", "vauto_v"]
INVERTER = re.compile(r"^\s*\.subckt\s+inverter\s", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


# the code

def dac_code(text, where):
    """A code as text; signoff sim --at code=K passes K as 16.0."""
    try:
        value = spice.number(text.strip(), where)
    except (spice.SpiceError, AttributeError):
        raise BenchError(f"{where} is {text!r}, not a whole number") from None
    if not value.is_integer():
        raise BenchError(f"{where} is {text!r}, not a whole number")
    code = int(value)
    if not 1 <= code <= 2 ** design.DAC_BRANCHES - 1:
        raise BenchError(f"{where} is {code}, not a DAC code from 1 to {2 ** design.DAC_BRANCHES - 1}")
    return code


def setting(corner, trial=None, path=codes.CODES):
    """The corner's committed code and vauto; a trial code from signoff sim --at code=K replaces the code."""
    try:
        entries = codes.load(path)
    except codes.CodesError as error:
        raise BenchError(str(error)) from None
    entry = entries.get(corner)
    if entry is None:
        raise BenchError(f"{path} has no corner {corner}")
    code = entry["code"] if trial is None else dac_code(trial, "the trial code")
    return code, entry["vauto"]


# decks

def defines_inverter(netlist_path):
    try:
        return bool(INVERTER.search(Path(netlist_path).read_text()))
    except OSError as error:
        raise BenchError(f"cannot read the netlist {netlist_path}: {error.strerror}") from None


def deck(title, vdd, code, header, cells, charge_fc=CHARGE_FC, preset=0.0, trip=True, extra=(), stop_s=STOP_S,
         step_s=STEP_S, writer=COMMAND):
    """The receiver under the pulse train, with vauto started at the preset and the trace written to TRACE."""
    lines = [f"* {title}, written by {writer}",
             f".include {header}",
             f".include {cells}",
             f".include {pulses.path(charge_fc)}",
             ".options num_threads=1",
             f"Vdd vdd 0 {vdd:g}",
             accuracy.code_bits(code, vdd),
             f"Cphotodiode in 0 {model.PHOTODIODE_F:g}",
             "Xdut in out c0 c1 c2 c3 c4 c5 vdd 0 clock_receiver",
             f"Cload out 0 {model.OUT_LOAD_F:g}"]
    if trip:
        lines.append("Xtrip trip trip vdd 0 inverter")
    lines += [*extra,
              f".ic v(xdut.vauto)={preset:g}",
              spice.save_line(NAMES + ["v(trip)"] if trip else NAMES),
              ".control",
              f"tran {step_s * 1e12:g}p {stop_s * 1e9:g}n"]
    if trip:
        lines.append("meas tran trip_v find v(trip) at=1n")
    lines += ["set wr_vecnames",
              "set wr_singlescale",
              "option numdgt=10",
              f"wrdata {TRACE} {' '.join(NAMES[1:])}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def trip_deck(vdd, header):
    return "\n".join([f"* trip point of INV1, written by {COMMAND}",
                      f".include {header}",
                      ".include inverter.spice",
                      ".options num_threads=1",
                      f"Vdd vdd 0 {vdd:g}",
                      "Xtrip trip trip vdd 0 inverter",
                      ".control",
                      "op",
                      "let trip_v = v(trip)",
                      "print trip_v",
                      ".endc",
                      ".end",
                      ""])


# measures

def falling_edges(time, voltage, level):
    return counters.rising_edges(time, -np.asarray(voltage, dtype=float), -level)


def margin_in(time, v_in, starts, trip_v):
    """Least of Vm less v(in) at the pulses' starts, V."""
    if not len(starts):
        raise counters.MeasureError("no pulse in the window")
    return float(np.min(trip_v - np.interp(starts, time, v_in)))


def margin_reset(time, reset, starts, level):
    """Least time from reset's fall to a pulse's start; negative where the pulse lands with reset high."""
    if not len(starts):
        raise counters.MeasureError("no pulse in the window")
    falls = falling_edges(time, reset, level)
    margins = []
    for start in starts:
        if np.interp(start, time, reset) > level:
            later = falls[falls > start]
            if not later.size:
                raise counters.MeasureError(f"reset never falls after the pulse starting at {start * 1e9:.4f} ns")
            margins.append(start - later[0])
        else:
            earlier = falls[falls <= start]
            if not earlier.size:
                raise counters.MeasureError(f"reset never falls before the pulse starting at {start * 1e9:.4f} ns")
            margins.append(start - earlier[-1])
    return float(min(margins))


def measure(trace, vdd, trip_v):
    """Every figure that can be measured, and the reason for each that cannot."""
    time = trace["time"]
    found, failed = {}, {}

    def attempt(name, function):
        try:
            found[name] = function()
        except counters.MeasureError as error:
            failed[name] = str(error)

    attempt("in_peak_v", lambda: counters.peak(time, trace["v(in)"]))
    try:
        peaks = counters.pulse_times(time, trace["v(shape)"])
        edges = counters.rising_edges(time, trace["v(out)"], vdd / 2)
        span = counters.window(peaks, edges, WINDOW_START_S, WINDOW_PERIODS, model.PERIOD_S)
    except counters.MeasureError as error:
        failed.update({name: str(error) for name in FIGURES if name not in found and name != "dac_code"})
        return found, failed

    result = counters.count(peaks, edges, span)
    starts = peaks[(peaks > span.open_s) & (peaks < span.close_s)] - counters.PULSE_RISE_S
    found["count_difference"] = result.count_difference
    attempt("phase_spread_ps", lambda: result.phase_spread_ps)
    attempt("lock_time_ns", lambda: counters.lock_time(peaks, edges, span, LOCK_SPREAD_S) * 1e9)
    attempt("supply_current_ua", lambda: -counters.average(time, trace["i(vdd)"], span) * 1e6)
    attempt("duty_percent", lambda: counters.duty(time, trace["v(out)"], vdd / 2, span))
    attempt("margin_in_mv", lambda: margin_in(time, trace["v(in)"], starts, trip_v) * 1e3)
    attempt("margin_reset_ps", lambda: margin_reset(time, trace["v(xdut.reset)"], starts, vdd / 2) * 1e12)

    # the locked vauto, which the code search records and the warm benches preset
    attempt("vauto_v", lambda: counters.average(time, trace["v(xdut.vauto)"], span))
    return found, failed


def figure_line(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


# one run

class Bench:
    """One corner's run, inside signoff (header and netlist given) or at design time (header from the kit)."""

    def __init__(self, corner, vdd, code, folder, netlist_path, header=None, section=None, temp=27.0):
        self.corner, self.vdd, self.code = corner, vdd, code
        self.folder = Path(folder).resolve()
        self.netlist = Path(netlist_path).resolve()
        self.header = header
        self.files = {}
        # At design time our header stands in for signoff's nominal one, which sets seed 1, so that the
        # jitter bench's random sources repeat from run to run; the decks themselves never set a seed.
        if header is None:
            self.files["header.spice"] = spice.header({"section": section, "temp": temp}) + "\n.option seed=1\n"
        if not self.netlist.is_file():
            raise BenchError(f"the netlist {self.netlist} does not exist")

    def header_path(self, run_folder):
        return self.header if self.header is not None else run_folder / "header.spice"

    def trip_point(self):
        """INV1's trip point, V, and where it came from."""
        if defines_inverter(self.netlist):
            return None, "a shorted inverter in the lock deck"
        folder = self.folder / "trip"
        cells = netlist.netlist("inverter", design.load())
        output = spice.run(folder, "trip", trip_deck(self.vdd, self.header_path(folder)),
                           {**self.files, "inverter.spice": cells})
        value = spice.measures(output, ["trip_v"], f"{folder}/trip.out")["trip_v"]
        return value, "a DC run of the schematic inverter, since the netlist defines none"

    def deck(self, title, **options):
        folder = self.folder / "lock"
        return folder, deck(title, self.vdd, self.code, self.header_path(folder), self.netlist, **options)

    def run(self, title, **options):
        """The trace of one run and the trip point; raises on any failed simulation."""
        trip_v, source = self.trip_point()
        folder, written = self.deck(title, trip=trip_v is None, **options)
        output = spice.run(folder, "lock", written, dict(self.files))
        if trip_v is None:
            trip_v = spice.measures(output, ["trip_v"], f"{folder}/lock.out")["trip_v"]
        try:
            trace = counters.read_trace(folder / TRACE, NAMES)
        except counters.MeasureError as error:
            raise BenchError(str(error)) from None
        return trace, trip_v, source


def from_signoff(environment):
    try:
        corner = environment["SIGNOFF_CORNER"]
        vdd_text = environment["SIGNOFF_VDD"]
        header, cells, folder = (environment[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; outside signoff give --corner") from None
    try:
        vdd = spice.number(vdd_text, "SIGNOFF_VDD")
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    code, _ = setting(corner, environment.get("SIGNOFF_CODE"))
    return Bench(corner, vdd, code, folder, cells, header=Path(header).resolve()), 0.0


def at_corner(name, folder, netlist_path, header=None):
    """A design-time bench at the corner's committed code, with the kit's nominal header or the one given."""
    corners = spice.corners()
    if name not in corners:
        raise BenchError(f"the specification has no corner {name}")
    entry = corners[name]
    code, _ = setting(name)
    return Bench(name, entry["vdd"], code, folder, netlist_path, header=header, section=entry["section"],
                 temp=entry["temp"])


def from_arguments(arguments):
    corners = spice.corners()
    if arguments.corner not in corners:
        raise BenchError(f"the specification has no corner {arguments.corner}")
    corner = corners[arguments.corner]
    trial = None if arguments.code is None else str(arguments.code)
    code, _ = setting(arguments.corner, trial)
    folder = arguments.folder or FOLDER / arguments.corner
    bench = Bench(arguments.corner, corner["vdd"], code, folder, arguments.netlist, section=corner["section"],
                  temp=corner["temp"])
    preset = 0.0 if arguments.vauto_preset is None else arguments.vauto_preset
    return bench, preset


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Lock bench: cold start, two counters over 64 periods.")
    parser.add_argument("--corner", help="run at design time at this corner, outside signoff")
    parser.add_argument("--code", help="trial DAC code instead of the committed one")
    parser.add_argument("--vauto-preset", type=float, help="start vauto here instead of at 0 V")
    parser.add_argument("--netlist", default=str(SCHEMATIC))
    parser.add_argument("--folder")
    parser.add_argument("--step-ps", type=float, help="printing step instead of 10 ps, to check the step")
    arguments = parser.parse_args(argv)
    environment = os.environ if environment is None else environment

    start, cpu = time.monotonic(), spice.cpu_seconds()
    try:
        if arguments.corner:
            bench, preset = from_arguments(arguments)
        else:
            if any(option is not None for option in (arguments.code, arguments.vauto_preset, arguments.folder,
                                                     arguments.step_ps)):
                raise BenchError("--code, --vauto-preset, --folder and --step-ps need --corner; signoff passes the "
                                 "code as SIGNOFF_CODE")
            bench, preset = from_signoff(environment)
        title = "lock bench, cold start" if preset == 0 else f"lock bench, vauto preset to {preset:g} V"
        step_s = STEP_S if arguments.step_ps is None else arguments.step_ps * 1e-12
        trace, trip_v, source = bench.run(title, preset=preset, step_s=step_s)
        found, failed = measure(trace, bench.vdd, trip_v)
    except (BenchError, spice.SpiceError, design.DesignError, codes.CodesError, counters.MeasureError) as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1

    found["dac_code"] = bench.code
    for name in FIGURES:
        if name in found:
            print(figure_line(name, found[name]))
    print(f"lock: corner {bench.corner}, Vm {trip_v * 1e3:.1f} mV from {source}, {time.monotonic() - start:.0f} s, "
          f"{spice.cpu_seconds() - cpu:.0f} s of CPU")
    for name in FIGURES:
        if name in failed:
            print(f"lock: {name} cannot be measured: {failed[name]}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
