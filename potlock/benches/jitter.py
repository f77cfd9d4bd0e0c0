"""The jitter bench: twin warm runs, with noise sources sized from .noise of the static receiver and without."""

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import accuracy, codes, design, model, spice
from . import counters, lock, warm

ROOT = Path(__file__).resolve().parent.parent.parent
FOLDER = ROOT / "build" / "benches" / "jitter"
COMMAND = "python3 -m potlock.benches.jitter"

CHARGE_FC = 10
WINDOW_PERIODS = 100

# the static case
HOLD_OHM = 100e3
SWEEP_STEP_V = 1e-3
BAND = "dec 40 1k 100g"
HELD_TOLERANCE_V = 1e-3

# The noise step is at most a tenth of the time constant of the pole at in, and divides the period,
# so that the source's breakpoints fall at the same phase in every period.
STEP_FRACTION = 10

# A breakpoint cuts ngspice's internal step, and at the 10 ps printing step breakpoints 25 ps apart
# spoiled the edges ("Jitter bench" in "Benches").
LEAST_STEPS_PER_NOISE_STEP = 5

# the static check
STATIC_SETTLE_STEPS = 100
STATIC_STEPS = 2000
STATIC_LIMIT = 0.20

# The quiet twin keeps every source, scaled down, because the sources' breakpoints alone move the
# edges by about 0.1 ps ("Testbenches" in "Potlock architecture").
QUIET_SCALE = 1e-3

# A node gets its source when its estimate holds this share of the summed variance. The estimates
# are rough. At ss_1v14 the one of in read a fifth of what its source alone added in the twins, and
# at tt those of the inverters' nodes read up to four times high ("Jitter bench" in "Benches"). A
# source costs nothing, since all share one step.
LEAST_SHARE = 0.001

# the step on vdd, after the counting window
SUPPLY_STEP_V = 0.01
SUPPLY_RISE_S = 20e-12
SUPPLY_DELAY_S = 50e-12
BEFORE_PERIODS = 8
SKIP_PERIODS = 2
AFTER_PERIODS = 8

# The rms of 100 edge differences scatters by about 10 % from seed to seed, against the 20 % that the
# hand check allows, so the hand check counts four times as many.
HAND_LIMIT = 0.20
HAND_PERIODS = 400

PAIR_TOLERANCE_S = 1e-12
NOISE_TABLE = "noise.txt"
NOISE_NAMES = ["frequency", "onoise_spectrum"]
IMPEDANCE_TABLE = "impedance.txt"
IMPEDANCE_NAMES = ["frequency", "impedance_re", "impedance_im"]
STATIC_TRACE = "static.txt"
STATIC_NAMES = ["time", "v(in)"]
QUIET_NAMES = ["time", "v(shape)", "v(in)", "v(out)", "v(xdut.vauto)", "v(xdut.n1)", "v(xdut.reset)",
               "v(xdut.out_b)"]
NOISY_NAMES = ["time", "v(shape)", "v(out)"]
CONTRIBUTION = re.compile(r"^\s*onoise_total_(\S+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class JitterError(RuntimeError):
    pass


@dataclass(frozen=True)
class Node:
    """A node of the loop: its net, the input of the inverter that drives it and the node that it drives."""
    name: str
    net: str
    driver: str | None
    load: str | None
    rising: bool


NODES = (Node("in", "in", None, None, True),
         Node("n1", "xdut.n1", "in", "xdut.reset", False),
         Node("reset", "xdut.reset", "xdut.n1", "xdut.out_b", True),
         Node("out_b", "xdut.out_b", "xdut.reset", "out", False),
         Node("out", "out", "xdut.out_b", None, True))


@dataclass(frozen=True)
class Spectrum:
    """One node held static: the driving inverter's trip point and the node's noise and impedance."""
    node: str
    trip_v: float
    held_v: float
    frequency: np.ndarray
    output: np.ndarray
    impedance: np.ndarray
    hold_ohm: float | None = None
    contributors: tuple = ()

    @property
    def density(self):
        return self.output / np.abs(self.impedance)

    @property
    def white(self):
        return white_level(self.density)

    @property
    def own(self):
        """The node's own impedance, without the holding resistor that the receiver does not have."""
        if self.hold_ohm is None:
            return self.impedance
        return own_impedance(self.impedance, self.hold_ohm)

    @property
    def pole_hz(self):
        return pole(self.frequency, self.impedance)


@dataclass(frozen=True)
class StaticCheck:
    rms_v: float
    expected_v: float
    noise_v: float
    low_hz: float
    high_hz: float

    @property
    def ratio(self):
        return self.rms_v / self.expected_v


@dataclass(frozen=True)
class Sensitivity:
    before_s: float
    after_s: float
    per_mv_s: float
    vauto_moved_v: float


@dataclass(frozen=True)
class Result:
    balance: warm.Balance
    spectra: dict
    noise_step_s: float
    check: StaticCheck
    settle: warm.Settle
    shares: dict
    chosen: tuple
    jitter_s: float
    periods: int
    sensitivity: Sensitivity
    seconds: dict
    floor_s: float


# the static case

def static_circuit(node, title, header, netlist, vdd, code, vauto, writer):
    lines = [f"* {title}, written by {writer}",
             f".include {header}",
             f".include {netlist}",
             ".options num_threads=1",
             f"Vdd vdd 0 {vdd:g}",
             accuracy.code_bits(code, vdd),
             f"Cphotodiode in 0 {model.PHOTODIODE_F:g}",
             "Xdut in out c0 c1 c2 c3 c4 c5 vdd 0 clock_receiver",
             f"Cload out 0 {model.OUT_LOAD_F:g}",
             f"Vhold xdut.vauto 0 {vauto:.6f}"]
    if node.driver is None:
        lines += ["Vreset xdut.reset 0 0",
                  f"Vdrive hold 0 {vdd / 2:g}",
                  "Rhold hold in 1 noisy=0",
                  "Isink in 0 dc 0"]
    else:
        lines.append(f"Vdrive {node.driver} 0 {vdd / 2:g}")
        if node.load is not None:
            lines.append(f"Vload {node.load} 0 {vdd / 2:g}")
    return lines


def static_bias(node, vdd):
    """Control lines that find the trip point, hold the driver's input there and, at in, balance the precharge."""
    inverter_in, inverter_out = ("in", "xdut.n1") if node.driver is None else (node.driver, node.net)
    lines = [f"dc vdrive {vdd / 4:.4f} {3 * vdd / 4:.4f} {SWEEP_STEP_V:g}",
             f"let gap = v({inverter_out}) - v({inverter_in})",
             "meas dc trip when gap=0",
             "alter vdrive dc = trip"]
    if node.load is not None:
        lines.append("alter vload dc = trip")
    if node.driver is None:

        # a sink equal to the precharge current at the trip point, so that the holding resistor carries none
        lines += ["op",
                  "let sink = i(vdrive)",
                  "print sink",
                  "alter isink dc = sink",
                  f"alter rhold {HOLD_OHM:g}"]
    lines += ["op",
              f"let held_v = v({node.net})",
              "print held_v"]
    return lines


def noise_deck(node, header, netlist, vdd, code, vauto, writer):
    return "\n".join([*static_circuit(node, f"static case of {node.name} for .noise", header, netlist, vdd, code,
                                      vauto, writer),
                      f"Iprobe 0 {node.net} dc 0 ac 1",
                      ".control",
                      *static_bias(node, vdd),
                      "set wr_vecnames",
                      "set wr_singlescale",
                      "option numdgt=10",
                      f"ac {BAND}",
                      f"let impedance_re = real(v({node.net}))",
                      f"let impedance_im = imag(v({node.net}))",
                      f"wrdata {IMPEDANCE_TABLE} impedance_re impedance_im",
                      f"noise v({node.net}) iprobe {BAND} 1",
                      "print all",
                      "setplot previous",
                      f"wrdata {NOISE_TABLE} onoise_spectrum",
                      ".endc",
                      ".end",
                      ""])


def check_deck(header, netlist, vdd, code, vauto, sigma, step_s, writer):
    """The static case of in as a transient, with its source."""
    stop_s = (STATIC_SETTLE_STEPS + STATIC_STEPS) * step_s
    return "\n".join([*static_circuit(NODES[0], "static case of in with its noise source", header, netlist, vdd,
                                      code, vauto, writer),
                      *source_lines([("in", sigma)], step_s),
                      ".control",
                      *static_bias(NODES[0], vdd),
                      f"tran {step_s * 1e12:.6g}p {stop_s * 1e9:.6g}n",
                      "set wr_vecnames",
                      "set wr_singlescale",
                      "option numdgt=10",
                      f"wrdata {STATIC_TRACE} {' '.join(STATIC_NAMES[1:])}",
                      ".endc",
                      ".end",
                      ""])


def source_lines(sources, step_s):
    """A gaussian current source of the given sigma into each net, a new value every step."""
    return [f"Inoise{index} 0 {net} dc 0 trrandom(2 {step_s * 1e12:.6g}p 0 {sigma:.6g} 0)"
            for index, (net, sigma) in enumerate(sources)]


def supply(vdd, step_at_s, step_v=SUPPLY_STEP_V):
    start, end = step_at_s * 1e9, (step_at_s + SUPPLY_RISE_S) * 1e9
    return f"PWL(0 {vdd:g} {start:.6g}n {vdd:g} {end:.6g}n {vdd + step_v:g})"


# spectra

def read_tables(folder):
    try:
        return (spice.table(Path(folder) / NOISE_TABLE, NOISE_NAMES),
                spice.table(Path(folder) / IMPEDANCE_TABLE, IMPEDANCE_NAMES))
    except spice.SpiceError as error:
        raise JitterError(str(error)) from None


def spectrum(node, noise_table, impedance_table, trip_v, held_v, hold_ohm=None, contributors=(), where=""):
    """A node's noise and impedance on one frequency grid; a garbled table fails."""
    frequency = np.asarray(noise_table["frequency"], dtype=float)
    output = np.asarray(noise_table["onoise_spectrum"], dtype=float)
    grid = np.asarray(impedance_table["frequency"], dtype=float)
    impedance = (np.asarray(impedance_table["impedance_re"], dtype=float)
                 + 1j * np.asarray(impedance_table["impedance_im"], dtype=float))
    if frequency.size < 2:
        raise JitterError(f"{where}: the noise table holds {frequency.size} frequencies, too few for a spectrum")
    if grid.shape != frequency.shape or not np.allclose(grid, frequency, rtol=1e-6):
        raise JitterError(f"{where}: the noise and impedance tables are not on the same frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise JitterError(f"{where}: the frequencies do not rise from above 0 Hz")
    if not np.all(output > 0):
        raise JitterError(f"{where}: the noise table holds a density that is not positive")
    if not np.all(np.abs(impedance) > 0):
        raise JitterError(f"{where}: the impedance table holds a zero impedance")
    return Spectrum(node, trip_v, held_v, frequency, output, impedance, hold_ohm, tuple(contributors))


def white_level(density):
    """The white floor of a current noise density that falls from its flicker part."""
    density = np.asarray(density, dtype=float)
    if not density.size or not np.all(np.isfinite(density)) or not np.all(density > 0):
        raise JitterError("the current noise density is empty or not positive")
    return float(np.min(density))


def flicker_corner(frequency, density):
    """Where the noise power falls to twice the white floor, or None below the band."""
    density = np.asarray(density, dtype=float)
    white = white_level(density)
    floor = int(np.argmin(density))
    above = np.flatnonzero(density[:floor + 1] >= math.sqrt(2) * white)
    if not above.size:
        return None
    index = above[-1]
    if index == floor:
        return float(frequency[index])
    return log_crossing(frequency[index:index + 2], density[index:index + 2], math.sqrt(2) * white)


def pole(frequency, impedance):
    """Where the magnitude falls 3 dB below its value at the lowest frequency."""
    magnitude = np.abs(np.asarray(impedance))
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude <= level)
    if not below.size:
        raise JitterError(f"the impedance never falls 3 dB below {magnitude[0]:.4g} Ohm up to "
                          f"{frequency[-1]:.4g} Hz")
    index = below[0]
    if index == 0:
        raise JitterError("the impedance has no flat part at the lowest frequency")
    return log_crossing(frequency[index - 1:index + 1], magnitude[index - 1:index + 1], level)


def log_crossing(frequency, values, level):
    """The frequency where values cross level between two points, on log scales."""
    low, high = np.log(frequency)
    first, second = np.log(values)
    fraction = (math.log(level) - first) / (second - first)
    return float(math.exp(low + fraction * (high - low)))


def own_impedance(impedance, hold_ohm):
    admittance = 1 / np.asarray(impedance) - 1 / hold_ohm
    if not np.all(np.abs(admittance) > 0):
        raise JitterError("the node has no impedance of its own beside the holding resistor")
    return 1 / admittance


def band_rms(frequency, power, low_hz, high_hz):
    """The root of a power density integrated from low_hz to high_hz, trapezoids on a log frequency scale."""
    frequency, power = np.asarray(frequency, dtype=float), np.asarray(power, dtype=float)
    if not frequency[0] <= low_hz < high_hz <= frequency[-1]:
        raise JitterError(f"the band from {low_hz:.4g} Hz to {high_hz:.4g} Hz lies outside the spectrum from "
                          f"{frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz")
    inside = (frequency > low_hz) & (frequency < high_hz)
    ends = np.exp(np.interp(np.log([low_hz, high_hz]), np.log(frequency), np.log(power)))
    points = np.concatenate([[low_hz], frequency[inside], [high_hz]])
    values = np.concatenate([[ends[0]], power[inside], [ends[1]]]) * points
    logs = np.log(points)
    return float(math.sqrt(np.sum((values[:-1] + values[1:]) / 2 * np.diff(logs))))


def white_rms(found, low_hz=None, high_hz=None, own=False):
    """The node's voltage from its white current noise alone, over a band."""
    impedance = found.own if own else found.impedance
    power = found.white ** 2 * np.abs(impedance) ** 2
    return band_rms(found.frequency, power, low_hz or found.frequency[0], high_hz or found.frequency[-1])


def contributors(output, count=2):
    """The devices with the largest integrated output noise, each with its share of the total power."""
    values = {name: float(value) for name, value in CONTRIBUTION.findall(output)
              if re.fullmatch(spice.NUMBER, value)}
    devices = {name: value for name, value in values.items()
               if not any(name[:index] in values for index, letter in enumerate(name) if letter == "_")}
    total = sum(value ** 2 for value in devices.values())
    if not total:
        return ()
    largest = sorted(devices.items(), key=lambda item: -item[1])[:count]
    return tuple((name, value ** 2 / total) for name, value in largest)


# the noise step and sources

def noise_step(pole_hz, period_s=model.PERIOD_S, finer=1):
    """The longest step that divides the period and is at most a tenth of the pole's time constant."""
    if not pole_hz > 0:
        raise JitterError(f"a pole at {pole_hz:.4g} Hz gives no noise step")
    longest = 1 / (2 * math.pi * pole_hz) / STEP_FRACTION
    return period_s / math.ceil(period_s / longest - 1e-9) / finer


def source_sigma(density, step_s):
    """A held gaussian sequence of sigma s and step TS has a one-sided density 2 s^2 TS at low frequency."""
    if not density > 0 or not step_s > 0:
        raise JitterError(f"a source of {density:.4g} A/rtHz with a step of {step_s:.4g} s cannot be sized")
    return density / math.sqrt(2 * step_s)


# measures

def static_rms(time_s, values, start_s):
    """The time-weighted rms about the mean after start_s."""
    time_s, values = np.asarray(time_s, dtype=float), np.asarray(values, dtype=float)
    kept = time_s >= start_s
    if np.count_nonzero(kept) < 3:
        raise counters.MeasureError(f"the static trace holds {np.count_nonzero(kept)} samples after "
                                    f"{start_s * 1e9:.4g} ns, too few for an rms")
    time_s, values = time_s[kept], values[kept]
    span = time_s[-1] - time_s[0]
    mean = np.sum((values[:-1] + values[1:]) / 2 * np.diff(time_s)) / span
    square = (values - mean) ** 2
    return float(math.sqrt(np.sum((square[:-1] + square[1:]) / 2 * np.diff(time_s)) / span))


def static_check(rms_v, expected_v, limit=STATIC_LIMIT):
    ratio = rms_v / expected_v
    if abs(ratio - 1) > limit:
        raise JitterError(f"the static case's rms at in is {rms_v * 1e3:.4g} mV against {expected_v * 1e3:.4g} mV "
                          f"of white noise from .noise ({(ratio - 1) * 100:+.1f} %), outside {limit * 100:g} %")
    return ratio


def crossing_slopes(time_s, values, level, rising):
    """Times and slopes where the values cross level in the given direction.

    The slope at a crossing is interpolated between the slopes of the neighbouring samples' intervals,
    taken at their middles. The slope of the crossing interval alone can be off by half on in, where
    the pulse's current rises across a few samples.
    """
    time_s, values = np.asarray(time_s, dtype=float), np.asarray(values, dtype=float)
    sign = 1 if rising else -1
    signed, mark = sign * values, sign * level
    index = np.flatnonzero((signed[:-1] <= mark) & (signed[1:] > mark))
    before, after = signed[index], signed[index + 1]
    crossings = time_s[index] + (mark - before) / (after - before) * (time_s[index + 1] - time_s[index])

    # slopes of every interval at its middle
    slopes = np.diff(signed) / np.diff(time_s)
    middles = (time_s[:-1] + time_s[1:]) / 2
    return crossings, np.interp(crossings, middles, slopes)


def edge_slopes(time_s, values, level, rising, edges):
    """The slope of the last crossing at or before each edge."""
    crossings, slopes = crossing_slopes(time_s, values, level, rising)
    found = []
    for edge in edges:
        earlier = np.flatnonzero(crossings <= edge)
        if not earlier.size:
            raise counters.MeasureError(f"no crossing of {level:.4g} V comes before the edge at {edge * 1e9:.4f} ns")
        found.append(slopes[earlier[-1]])
    return np.array(found)


def inside(peaks, span):
    return np.flatnonzero((peaks > span.open_s) & (peaks < span.close_s))


def paired(peaks, edges, chosen):
    """The delay from each chosen pulse to the one edge before the next pulse."""
    peaks, edges = np.asarray(peaks, dtype=float), np.asarray(edges, dtype=float)
    delays = []
    for index in chosen:
        if index + 1 >= peaks.size:
            raise counters.MeasureError(f"the trace ends before the pulse after {peaks[index] * 1e9:.4f} ns")
        mine = edges[(edges > peaks[index]) & (edges <= peaks[index + 1])]
        if mine.size != 1:
            raise counters.MeasureError(f"the pulse at {peaks[index] * 1e9:.4f} ns has {mine.size} edges "
                                        "before the next, not one")
        delays.append(mine[0] - peaks[index])
    return np.array(delays)


def added_jitter(quiet, noisy, span, least=WINDOW_PERIODS):
    """The rms of the edge-by-edge difference of the twins' delays over the window's pulses.

    quiet and noisy are each (peaks, edges) of one twin.
    """
    chosen = inside(quiet[0], span)
    if chosen.size < least:
        raise counters.MeasureError(f"the window holds {chosen.size} periods, fewer than {least}")
    if noisy[0].size <= chosen[-1] + 1 or not np.allclose(noisy[0][chosen], quiet[0][chosen],
                                                          atol=PAIR_TOLERANCE_S, rtol=0):
        raise counters.MeasureError("the twins' pulses do not match over the window")
    difference = paired(*noisy, chosen) - paired(*quiet, chosen)
    return float(math.sqrt(np.mean(difference ** 2))), int(chosen.size)


def jitter_floor(quiet, span, least=WINDOW_PERIODS):
    """The rms of the quiet twin's delays about their mean, what a single run would report as jitter
    (design review R4)."""
    chosen = inside(quiet[0], span)
    if chosen.size < least:
        raise counters.MeasureError(f"the window holds {chosen.size} periods, fewer than {least}")
    delays = paired(*quiet, chosen)
    return float(np.sqrt(np.mean((delays - np.mean(delays)) ** 2)))


def shares(estimates):
    """Each node's share of the summed variance of the estimates."""
    total = sum(value ** 2 for value in estimates.values())
    if not total > 0 or not math.isfinite(total):
        raise JitterError("the nodes' jitter estimates sum to nothing")
    return {name: value ** 2 / total for name, value in estimates.items()}


def chosen_nodes(found, least=LEAST_SHARE):
    return tuple(name for name, share in found.items() if share >= least)


def supply_sensitivity(trace, vdd, step_at_s, step_v=SUPPLY_STEP_V):
    """The change of the mean delay per millivolt of a step on vdd, from a few periods on each side of it."""
    time_s = trace["time"]
    peaks = counters.pulse_times(time_s, trace["v(shape)"])
    first = int(np.searchsorted(peaks, step_at_s, side="right"))
    before = np.arange(first - 1 - BEFORE_PERIODS, first - 1)
    after = np.arange(first + SKIP_PERIODS, first + SKIP_PERIODS + AFTER_PERIODS)
    if before[0] < 0:
        raise counters.MeasureError(f"fewer than {BEFORE_PERIODS + 1} pulses come before the step on vdd")
    if after[-1] + 1 >= peaks.size:
        raise counters.MeasureError(f"the trace ends before {SKIP_PERIODS + AFTER_PERIODS + 1} pulses after "
                                    "the step on vdd")
    delay_before = float(np.mean(paired(peaks, counters.rising_edges(time_s, trace["v(out)"], vdd / 2), before)))
    edges_after = counters.rising_edges(time_s, trace["v(out)"], (vdd + step_v) / 2)
    delay_after = float(np.mean(paired(peaks, edges_after, after)))
    spans = [counters.Window(float(peaks[indices[0]]), float(peaks[indices[-1] + 1])) for indices in (before, after)]
    vauto = [counters.average(time_s, trace["v(xdut.vauto)"], span) for span in spans]
    return Sensitivity(delay_before, delay_after, (delay_after - delay_before) / (step_v * 1e3), vauto[1] - vauto[0])


def hand_check(added_s, hand_s, limit=HAND_LIMIT):
    """The ratio of the measured to the hand-calculated jitter, and whether it lies within the limit."""
    ratio = added_s / hand_s
    return ratio, abs(ratio - 1) <= limit


# runs

def stops():
    """Stop of the noisy twin, time of the step on vdd and stop of the quiet twin."""
    period = model.PERIOD_S
    noisy = warm.window_start() + (WINDOW_PERIODS + 3) * period
    step_at = noisy + SUPPLY_DELAY_S
    quiet = noisy + (SKIP_PERIODS + AFTER_PERIODS + 2) * period
    return noisy, step_at, quiet


class Jitter:
    """The static decks and the twins of one corner's bench."""

    def __init__(self, bench, finer=1, step_s=warm.STEP_S, report=print):
        if finer < 1:
            raise JitterError(f"the noise step cannot be made {finer} times finer")
        self.bench = bench
        self.finer = finer
        self.step_s = step_s
        self.report = report
        self.warm = warm.Warm(bench, COMMAND)
        self.noise_step = None
        self.seconds = {}

    def timed(self, part, function, *arguments):
        start = time.monotonic()
        try:
            return function(*arguments)
        finally:
            self.seconds[part] = self.seconds.get(part, 0.0) + time.monotonic() - start

    def balance(self, guess):
        return self.timed("balance", self.warm.balance, "balance", CHARGE_FC, guess)

    def static(self, node, vauto):
        folder = self.bench.folder / f"static_{node.name}"
        bench = self.bench
        text = noise_deck(node, bench.header_path(folder), bench.netlist, bench.vdd, bench.code, vauto, COMMAND)
        output = self.timed("static", spice.run, folder, "static", text, dict(bench.files))
        where = f"{folder}/static.out"
        names = ["trip", "held_v"] + (["sink"] if node.driver is None else [])
        found = spice.measures(output, names, where)
        if node.driver is None and abs(found["held_v"] - found["trip"]) > HELD_TOLERANCE_V:
            raise JitterError(f"{where}: in sits at {found['held_v']:.4f} V, not at the trip point "
                              f"{found['trip']:.4f} V, so the sink does not balance the precharge")
        noise, impedance = read_tables(folder)
        hold = HOLD_OHM if node.driver is None else None
        return spectrum(node.name, noise, impedance, found["trip"], found["held_v"], hold, contributors(output),
                        where)

    def static_check(self, found, vauto, step_s):
        folder = self.bench.folder / "static_check"
        bench = self.bench
        sigma = source_sigma(found.white, step_s)
        text = check_deck(bench.header_path(folder), bench.netlist, bench.vdd, bench.code, vauto, sigma, step_s,
                          COMMAND)
        self.timed("static check", spice.run, folder, "check", text, dict(bench.files))
        trace = counters.read_trace(folder / STATIC_TRACE, STATIC_NAMES)
        rms = static_rms(trace["time"], trace["v(in)"], STATIC_SETTLE_STEPS * step_s)

        # the band that a record of STATIC_STEPS steps of a held sequence can show
        low, high = 1 / (STATIC_STEPS * step_s), 1 / (2 * step_s)
        expected = white_rms(found, low, high)
        total = band_rms(found.frequency, found.output ** 2, low, high)
        return StaticCheck(rms, expected, total, low, high)

    def twin(self, name, title, preset, sources, stop_s, names, step_at_s=None):
        extra = source_lines(sources, self.noise_step)
        power = None if step_at_s is None else supply(self.bench.vdd, step_at_s)
        return self.timed(name, self.warm.free, name, title, CHARGE_FC, preset, stop_s, extra, names, power,
                          self.step_s)

    def quiet(self, name, balance, sources, stop_s, step_at_s=None, periods=WINDOW_PERIODS):
        """The quiet twin from the balance, run again by warm.settled_free while too much is still to
        settle; the preset that it settled from, its trace, window and settling."""
        extra = source_lines(sources, self.noise_step)
        power = None if step_at_s is None else supply(self.bench.vdd, step_at_s)
        trace, _, _, left, preset = self.timed(name, self.warm.settled_free, name, "jitter bench, quiet twin",
                                               CHARGE_FC, balance, stop_s, warm.window_start(), periods, 0.0, extra,
                                               QUIET_NAMES, power, self.step_s)
        check_settle(left)
        return preset, trace, window(trace, self.bench.vdd, periods), left

    def pick_step(self, found):
        self.noise_step = noise_step(found.pole_hz, finer=self.finer)
        if self.noise_step < LEAST_STEPS_PER_NOISE_STEP * self.step_s - 1e-15:
            raise JitterError(f"a noise step of {self.noise_step * 1e12:.4g} ps is shorter than "
                              f"{LEAST_STEPS_PER_NOISE_STEP} printing steps of {self.step_s * 1e12:g} ps")
        return self.noise_step


def window(trace, vdd, periods=WINDOW_PERIODS):
    time_s = trace["time"]
    peaks = counters.pulse_times(time_s, trace["v(shape)"])
    edges = counters.rising_edges(time_s, trace["v(out)"], vdd / 2)
    return peaks, edges, counters.window(peaks, edges, warm.window_start(), periods, model.PERIOD_S)


def levels(spectra, vdd):
    """Each node's edge is judged at the trip point of the inverter that it drives, out at half the supply."""
    found = {}
    for node, following in zip(NODES, NODES[1:]):
        found[node.name] = spectra[following.name].trip_v
    found[NODES[-1].name] = vdd / 2
    return found


def estimates(trace, spectra, vdd, edges):
    """Each node's white noise voltage over the mean slope of its edge: what its source alone would add."""
    found, slopes = {}, {}
    judged = levels(spectra, vdd)
    for node in NODES:
        level = judged[node.name]
        values = trace[f"v({node.net})"]
        slopes[node.name] = float(np.mean(np.abs(edge_slopes(trace["time"], values, level, node.rising, edges))))
        found[node.name] = white_rms(spectra[node.name], own=True) / slopes[node.name]
    return found, slopes


def check_settle(left):
    if abs(left.delay_left_s) > warm.SETTLE_LIMIT_S:
        raise JitterError(f"{left.delay_left_s * 1e12:.2f} ps of delay is still to settle in the quiet twin "
                          f"({left.vauto_left * 1e3:.2f} mV of vauto), more than {warm.SETTLE_LIMIT_S * 1e12:g} ps")
    return left


def describe_spectrum(found):
    corner = flicker_corner(found.frequency, found.density)
    corner_text = "below 1 kHz" if corner is None else f"{corner / 1e6:.3g} MHz"
    parts = [f"{found.node}: trip point {found.trip_v * 1e3:.1f} mV, white {found.white * 1e12:.3g} pA/rtHz, "
             f"flicker corner {corner_text}, pole {found.pole_hz / 1e6:.4g} MHz at "
             f"{abs(found.impedance[0]) / 1e3:.4g} kOhm, white noise {white_rms(found) * 1e3:.3g} mV"]
    if found.hold_ohm is not None:
        parts.append(f"{white_rms(found, own=True) * 1e3:.3g} mV on the node's own "
                     f"{abs(found.own[0]) / 1e3:.4g} kOhm")
    if found.contributors:
        parts.append("largest from " + " and ".join(f"{name} ({share * 100:.0f} %)"
                                                    for name, share in found.contributors))
    return ", ".join(parts)


def run_bench(bench, guess, finer=1, step_s=warm.STEP_S, report=print):
    runs = Jitter(bench, finer, step_s, report)
    vdd = bench.vdd
    balance = runs.balance(guess)
    report(f"jitter: balance at {balance.vauto:.4f} V from {len(balance.points)} held runs, time constant "
           f"{balance.time_constant * 1e9:.0f} ns")

    spectra = {node.name: runs.static(node, balance.vauto) for node in NODES}
    for found in spectra.values():
        report("jitter: " + describe_spectrum(found))
    step = runs.pick_step(spectra["in"])
    report(f"jitter: noise step {step * 1e12:.4g} ps, against {1e12 / (2 * math.pi * spectra['in'].pole_hz):.4g} ps "
           "for the pole at in")

    check = runs.static_check(spectra["in"], balance.vauto, step)
    report(f"jitter: static case at in, {STATIC_STEPS} steps: {check.rms_v * 1e3:.4g} mV rms against "
           f"{check.expected_v * 1e3:.4g} mV of white noise from .noise from {check.low_hz / 1e6:.3g} MHz to "
           f"{check.high_hz / 1e9:.3g} GHz ({(check.ratio - 1) * 100:+.1f} %); .noise with its flicker part gives "
           f"{check.noise_v * 1e3:.4g} mV over that band")
    static_check(check.rms_v, check.expected_v)

    # the quiet twin with every source scaled down, and the step on vdd after its window
    noisy_stop, step_at, quiet_stop = stops()
    sources = {node.name: (node.net, source_sigma(spectra[node.name].white, step)) for node in NODES}
    quiet_sources = [(net, sigma * QUIET_SCALE) for net, sigma in sources.values()]
    preset, quiet, (peaks, edges, span), settle = runs.quiet("quiet", balance, quiet_sources, quiet_stop, step_at)
    window_edges = edges[(edges > span.open_s) & (edges < span.close_s)]
    found, slopes = estimates(quiet, spectra, vdd, window_edges)
    share = shares(found)
    chosen = chosen_nodes(share)
    report("jitter: estimated jitter " + ", ".join(
        f"{name} {found[name] * 1e12:.3g} ps ({share[name] * 100:.1f} %, edge {slopes[name] * 1e-9:.3g} mV/ps)"
        for name in found) + "; sources on " + ", ".join(chosen))

    noisy_sources = [(net, sigma if name in chosen else sigma * QUIET_SCALE) for name, (net, sigma) in sources.items()]
    noisy = runs.twin("noisy", f"jitter bench, noisy twin from {preset:.4f} V", preset, noisy_sources, noisy_stop,
                      NOISY_NAMES, step_at)
    noisy_peaks = counters.pulse_times(noisy["time"], noisy["v(shape)"])
    noisy_edges = counters.rising_edges(noisy["time"], noisy["v(out)"], vdd / 2)
    jitter, periods = added_jitter((peaks, edges), (noisy_peaks, noisy_edges), span)
    floor = jitter_floor((peaks, edges), span)
    sensitivity = supply_sensitivity(quiet, vdd, step_at)
    return Result(balance, spectra, step, check, settle, share, chosen, jitter, periods, sensitivity,
                  dict(runs.seconds), floor)


def run_hand(bench, guess, finer=1, step_s=warm.STEP_S, report=print):
    """Twins with a source on in alone, against its noise voltage over the slope of in at the trip point."""
    runs = Jitter(bench, finer, step_s, report)
    vdd = bench.vdd
    balance = runs.balance(guess)
    found = runs.static(NODES[0], balance.vauto)
    report("jitter: " + describe_spectrum(found))
    step = runs.pick_step(found)
    sigma = source_sigma(found.white, step)
    stop = warm.window_start() + (HAND_PERIODS + 3) * model.PERIOD_S
    preset, quiet, (peaks, edges, span), _ = runs.quiet("hand_quiet", balance, [("in", sigma * QUIET_SCALE)], stop,
                                                         periods=HAND_PERIODS)
    noisy = runs.twin("hand_noisy", f"jitter hand check, noisy twin from {preset:.4f} V", preset, [("in", sigma)],
                      stop, NOISY_NAMES)
    noisy_peaks = counters.pulse_times(noisy["time"], noisy["v(shape)"])
    noisy_edges = counters.rising_edges(noisy["time"], noisy["v(out)"], vdd / 2)
    jitter, periods = added_jitter((peaks, edges), (noisy_peaks, noisy_edges), span, HAND_PERIODS)

    window_edges = edges[(edges > span.open_s) & (edges < span.close_s)]
    slope = float(np.mean(np.abs(edge_slopes(quiet["time"], quiet["v(in)"], found.trip_v, True, window_edges))))
    voltage = white_rms(found, own=True)
    hand = voltage / slope
    report(f"jitter: hand check, {found.white * 1e12:.3g} pA/rtHz on in gives {voltage * 1e3:.4g} mV on the node's "
           f"own impedance, over {slope * 1e-9:.4g} mV/ps at the trip point: {hand * 1e12:.4g} ps; the twins give "
           f"{jitter * 1e12:.4g} ps over {periods} periods")
    return jitter, hand, dict(runs.seconds)


# the command

def design_bench(arguments):
    return lock.at_corner(arguments.corner, arguments.folder or FOLDER / arguments.corner, arguments.netlist)


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Jitter bench: twin warm runs with and without noise.")
    parser.add_argument("--corner", help="run at design time at this corner, outside signoff")
    parser.add_argument("--netlist", default=str(lock.SCHEMATIC))
    parser.add_argument("--folder")
    parser.add_argument("--hand-check", action="store_true",
                        help="a source on in alone against the hand calculation; fails on a miss")
    parser.add_argument("--finer", type=int, default=1, help="make the noise step this many times finer")
    parser.add_argument("--step-ps", type=float, help="printing step of the twins instead of 10 ps")
    arguments = parser.parse_args(argv)
    environment = os.environ if environment is None else environment

    start, cpu = time.monotonic(), spice.cpu_seconds()
    try:
        if arguments.corner:
            bench = design_bench(arguments)
        else:
            design_only = (arguments.folder is not None, arguments.step_ps is not None, arguments.hand_check,
                           arguments.finer != 1)
            if any(design_only):
                raise JitterError("--folder, --hand-check, --finer and --step-ps need --corner")
            bench, _ = lock.from_signoff(environment)
        guess = warm.settled_vauto(bench.corner)
        step_s = warm.STEP_S if arguments.step_ps is None else arguments.step_ps * 1e-12
        if arguments.hand_check:
            jitter, hand, seconds = run_hand(bench, guess, arguments.finer, step_s)
        else:
            result = run_bench(bench, guess, arguments.finer, step_s)
    except (JitterError, lock.BenchError, warm.WarmError, spice.SpiceError, design.DesignError, codes.CodesError,
            counters.MeasureError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1

    spent = f"{time.monotonic() - start:.0f} s, {spice.cpu_seconds() - cpu:.0f} s of CPU"
    if arguments.hand_check:
        ratio, passed = hand_check(jitter, hand)
        print(f"hand_jitter_ps = {hand * 1e12:.4g}")
        print(f"added_jitter_ps = {jitter * 1e12:.4g}")
        parts = ", ".join(f"{name} {value:.0f} s" for name, value in seconds.items())
        print(f"jitter: hand check at {bench.corner}, ratio {ratio:.3f}, {parts}, {spent}")
        if not passed:
            print(f"jitter: the twins give {(ratio - 1) * 100:+.1f} % against the hand calculation, outside "
                  f"{HAND_LIMIT * 100:g} %", file=sys.stderr)
            return 1
        return 0

    found = result.spectra["in"]
    sensitivity = result.sensitivity
    print(f"added_jitter_ps = {result.jitter_s * 1e12:.4g}")
    print(f"jitter_floor_ps = {result.floor_s * 1e12:.4g}")
    print(f"supply_sensitivity_ps_per_mv = {sensitivity.per_mv_s * 1e12:.4g}")
    print(f"in_white_noise_pa_rthz = {found.white * 1e12:.4g}")
    print(f"in_pole_mhz = {found.pole_hz / 1e6:.4g}")
    print(f"static_rms_mv = {result.check.rms_v * 1e3:.4g}")
    print(f"static_noise_mv = {result.check.expected_v * 1e3:.4g}")
    print(f"noise_step_ps = {result.noise_step_s * 1e12:.4g}")
    print(f"dac_code = {bench.code}")
    print(f"jitter: {result.periods} periods, {result.settle.delay_left_s * 1e12:+.3f} ps still to settle; the step of "
          f"{SUPPLY_STEP_V * 1e3:g} mV on vdd moves the delay from {sensitivity.before_s * 1e12:.2f} ps to "
          f"{sensitivity.after_s * 1e12:.2f} ps, vauto by {sensitivity.vauto_moved_v * 1e3:+.2f} mV")
    parts = ", ".join(f"{name} {value:.0f} s" for name, value in result.seconds.items())
    print(f"jitter: corner {bench.corner}, {parts}, {spent}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
