"""Warm starts: the duty loop's balance point from held vauto, a preset there, and what is left to settle."""

import math
from dataclasses import dataclass, field

import numpy as np

from .. import accuracy, codes, model, spice
from . import counters, pulses

STEP_S = 10e-12

# A held stretch: the ring locks within four periods, but once the units and the pump switch, the
# mean of nbias falls by about 14 mV (design review T5) and the mean of the DAC's tail rises by
# about 130 mV from its operating point, with time constants of 6 ns to 8 ns, and the pump's
# current follows them. The first held run of a bench waits for that and measures the mean of every
# node that sets the cycle; every later run starts them there with .ic, which leaves a tenth of
# the drift, so that it can measure sooner. Over the 51 first held runs of a sign-off run, the
# balance that a window after 50 periods gives lies at most 0.40 mV, or 0.042 ps of delay, from the
# one after 60 periods ("Run time", section "Run lengths"). A later run whose ring has not locked is
# run again from the DC operating point for 60 periods, since at 2.5 fC and tt the ring took longer
# than 50 periods to lock there.
HELD_SETTLE_PERIODS = 16
FIRST_SETTLE_PERIODS = 50
AGAIN_SETTLE_PERIODS = 60
HELD_PERIODS = 10
BIAS_NODES = ("xdut.nbias", "xdut.pbias", "xdut.tail", "in", "xdut.n1", "xdut.reset", "xdut.out_b")

# First bracket about a guess, and the points a balance may take before it gives up.
BRACKET_V = 0.015
MOST_POINTS = 6
LOWEST_V = 0.05

# A free run holds vauto at the preset for 10 ns, while the ring locks and the slow nodes finish
# settling, then lets it go and waits 3 ns.
PRESET_PERIODS = 20
SETTLE_PERIODS = 6

# The bound on the delay still to settle (design review U3), and the free runs that may be spent
# to get within it.
SETTLE_LIMIT_S = 0.5e-12
FREE_ATTEMPTS = 3

AC_HZ = 1e6
HELD_TRACE = "held.txt"
HELD_NAMES = ["time", "v(shape)", "v(out)", "i(vhold)", *(f"v({node})" for node in BIAS_NODES)]
FREE_TRACE = "free.txt"
FREE_NAMES = ["time", "v(shape)", "v(in)", "v(out)", "v(xdut.vauto)", "i(vdd)"]


class WarmError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    """One held vauto: the pump's net current into vauto, the mean delay where the ring locked, and the
    mean of each bias node."""
    vauto: float
    current: float
    delay_s: float | None
    bias: tuple = ()


@dataclass(frozen=True)
class Balance:
    vauto: float
    conductance: float
    sensitivity: float
    capacitance: float
    points: tuple = field(default=())

    @property
    def time_constant(self):
        return self.capacitance / self.conductance


@dataclass(frozen=True)
class Settle:
    """Mean vauto over the window, its drift, and the vauto and delay still to come."""
    vauto: float
    rate: float
    vauto_left: float
    delay_left_s: float


def settled_point(corner, path=codes.CODES):
    """The corner's settled vauto and delay from the long cold start."""
    try:
        entry = codes.settled(path).get(corner)
    except codes.CodesError as error:
        raise WarmError(str(error)) from None
    if entry is None:
        raise WarmError(f"{path} has no settled operating point for {corner}")
    return entry


def settled_vauto(corner, path=codes.CODES):
    """Where a warm bench starts its search for the balance."""
    return settled_point(corner, path)["vauto"]


# decks

def circuit(header, netlist, vdd, code, charge_fc, supply=None):
    """The receiver under the pulses; supply replaces the constant vdd source's value, for a step."""
    return [f".include {header}",
            f".include {netlist}",
            f".include {pulses.path(charge_fc)}",
            ".options num_threads=1",
            f"Vdd vdd 0 {supply or f'{vdd:g}'}",
            accuracy.code_bits(code, vdd),
            f"Cphotodiode in 0 {model.PHOTODIODE_F:g}",
            "Xdut in out c0 c1 c2 c3 c4 c5 vdd 0 clock_receiver",
            f"Cload out 0 {model.OUT_LOAD_F:g}"]


def bias_start(bias):
    """Start the bias nodes where an earlier held run found them settled, or nowhere."""
    if not bias:
        return []
    return [".ic " + " ".join(f"v({node})={value:.6f}" for node, value in zip(BIAS_NODES, bias))]


def held_settle_periods(bias, stretch=1, again=False):
    if bias:
        return HELD_SETTLE_PERIODS * stretch
    return (AGAIN_SETTLE_PERIODS if again else FIRST_SETTLE_PERIODS) * stretch


def capacitance_deck(header, netlist, vdd, code, vauto, writer):
    """The capacitance on vauto from one AC point, with `in` held at half the supply.

    At the ring's own operating point the loop's gain reaches vauto through the precharge source's
    gate-drain capacitance and the AC point reads nonsense, so `in` is held to open the loop.
    """
    return "\n".join([f"* capacitance on vauto at {vauto:.4f} V, written by {writer}",
                      *circuit(header, netlist, vdd, code, pulses.CHARGES_FC[0]),
                      f"Vhold xdut.vauto 0 dc {vauto:.6f} ac 1",
                      f"Vopen in 0 {vdd / 2:g}",
                      ".control",
                      f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                      f"let capacitance = -imag(i(vhold)) / (2 * pi * {AC_HZ:g})",
                      "print capacitance",
                      ".endc",
                      ".end",
                      ""])


def held_deck(header, netlist, vdd, code, charge_fc, vauto, writer, stretch=1, bias=(), again=False):
    """The receiver under the pulses with vauto held by a source."""
    stop_s = (held_settle_periods(bias, stretch, again) + HELD_PERIODS + 1) * model.PERIOD_S
    return "\n".join([f"* vauto held at {vauto:.4f} V under {charge_fc:g} fC pulses, written by {writer}",
                      *circuit(header, netlist, vdd, code, charge_fc),
                      f"Vhold xdut.vauto 0 {vauto:.6f}",
                      *bias_start(bias),
                      spice.save_line(HELD_NAMES),
                      ".control",
                      f"tran {STEP_S * 1e12:g}p {stop_s * 1e9:g}n",
                      "set wr_vecnames",
                      "set wr_singlescale",
                      "option numdgt=10",
                      f"wrdata {HELD_TRACE} {' '.join(HELD_NAMES[1:])}",
                      ".endc",
                      ".end",
                      ""])


def free_deck(title, header, netlist, vdd, code, charge_fc, preset, stop_s, writer, extra=(), names=FREE_NAMES,
              trace=FREE_TRACE, stretch=1, supply=None, bias=(), step_s=STEP_S):
    """The receiver with vauto held at the preset while the ring locks, then released by a switch."""
    release_s = PRESET_PERIODS * stretch * model.PERIOD_S
    return "\n".join([f"* {title}, written by {writer}",
                      *circuit(header, netlist, vdd, code, charge_fc, supply),
                      f"Vpreset preset 0 {preset:.6f}",
                      "Srelease xdut.vauto preset release 0 switch",
                      f"Vrelease release 0 PWL(0 1 {release_s * 1e9:g}n 1 {release_s * 1e9 + 0.01:g}n 0)",
                      ".model switch sw vt=0.5 vh=0.1 ron=1 roff=1e13",
                      *bias_start(bias),
                      *extra,
                      spice.save_line(names),
                      ".control",
                      f"tran {step_s * 1e12:g}p {stop_s * 1e9:g}n",
                      "set wr_vecnames",
                      "set wr_singlescale",
                      "option numdgt=10",
                      f"wrdata {trace} {' '.join(names[1:])}",
                      ".endc",
                      ".end",
                      ""])


def window_start(stretch=1):
    """When a free run's counting may start: after the preset and the settle."""
    return (PRESET_PERIODS + SETTLE_PERIODS) * stretch * model.PERIOD_S


# measures

def held_point(trace, vauto, vdd, settle_periods=HELD_SETTLE_PERIODS):
    """The mean current, delay and bias over the held run's last whole periods."""
    time = trace["time"]
    peaks = counters.pulse_times(time, trace["v(shape)"])
    edges = counters.rising_edges(time, trace["v(out)"], vdd / 2)
    opens = (peaks[:-1] + peaks[1:]) / 2
    start = settle_periods * model.PERIOD_S
    later = opens[opens >= start - model.PERIOD_S / 2]
    if not later.size:
        raise counters.MeasureError(f"the held run ends before {start * 1e9:g} ns")
    span = counters.Window(float(later[0]), float(later[0] + HELD_PERIODS * model.PERIOD_S))
    if span.close_s > time[-1]:
        raise counters.MeasureError(f"the held run ends at {time[-1] * 1e9:.3f} ns, before its window closes "
                                    f"at {span.close_s * 1e9:.3f} ns")
    current = counters.average(time, trace["i(vhold)"], span)
    result = counters.count(peaks, edges, span)
    delay = float(np.mean(result.delays_s)) if result.count_difference == 0 and result.delays_s else None
    bias = tuple(counters.average(time, trace[f"v({node})"], span) for node in BIAS_NODES)
    return Point(vauto, current, delay, bias)


def locked(points):
    """The held runs in which the ring locked to the pulses; the current of any other means nothing."""
    return [point for point in points if point.delay_s is not None]


def bracket(points):
    """The pair of neighbouring locked points between which the net current changes sign, or None."""
    ordered = sorted(locked(points), key=lambda point: point.vauto)
    for low, high in zip(ordered, ordered[1:]):
        if low.current > 0 >= high.current:
            return low, high
    return None


def next_vauto(points, vdd):
    """Where to hold vauto next, or None when the bracket is narrow enough to interpolate."""
    found = bracket(points)
    if found is not None:
        low, high = found
        width = high.vauto - low.vauto
        if width <= 2 * BRACKET_V + 1e-9:
            return None

        # a current that bends hard keeps one end of the bracket for good, so each new point keeps a
        # quarter of the width from both ends
        return min(max(interpolate(low, high), low.vauto + width / 4), high.vauto - width / 4)

    # No sign change yet: a secant through the two points nearest zero, at most a few brackets away.
    # The current often bends towards zero, so a secant from one side creeps up on the zero without
    # passing it; stepping a fifth of a bracket past the estimate closes the bracket.
    usable = locked(points)
    if len(usable) < 2:
        raise WarmError("the ring locks in fewer than two of the held runs: " + describe(points))
    nearest = sorted(usable, key=lambda point: abs(point.current))[:2]
    first, second = sorted(nearest, key=lambda point: point.vauto)
    if first.current == second.current:
        raise WarmError(f"the held runs at {first.vauto:.4f} V and {second.vauto:.4f} V give the same current")
    if first.current < second.current:
        raise WarmError(f"the net current rises with vauto between {first.vauto:.4f} V and {second.vauto:.4f} V, "
                        "so the loop has no stable balance there")
    past = BRACKET_V / 5 if first.current > 0 else -BRACKET_V / 5
    guess = interpolate(first, second) + past
    reach = 6 * BRACKET_V
    guess = min(max(guess, first.vauto - reach), second.vauto + reach)
    return min(max(guess, LOWEST_V), vdd - LOWEST_V)


def interpolate(low, high):
    return low.vauto + low.current * (high.vauto - low.vauto) / (low.current - high.current)


def balance(points, capacitance):
    """The interpolated zero of the net current, the loop's conductance and the delay's sensitivity."""
    found = bracket(points)
    if found is None:
        raise WarmError("the held runs do not bracket a balance: " + describe(points))
    low, high = found
    conductance = (low.current - high.current) / (high.vauto - low.vauto)
    sensitivity = (high.delay_s - low.delay_s) / (high.vauto - low.vauto)
    if not capacitance > 0:
        raise WarmError(f"the AC point gives {capacitance:.4g} F on vauto, not a capacitance")
    return Balance(interpolate(low, high), conductance, sensitivity, capacitance, tuple(points))


def describe(points):
    return ", ".join(f"{point.current * 1e9:.1f} nA at {point.vauto:.4f} V"
                     + ("" if point.delay_s is not None else " (not locked)")
                     for point in sorted(points, key=lambda point: point.vauto))


def next_preset(tried, decay):
    """The preset whose free run should leave nothing to settle, from the runs tried so far.

    Each run is (preset, vauto still to come). Releasing the held vauto lifts or drops its mean by a
    part of the ripple that depends on the phase of the release, and the loop then decays towards
    its end, so what is left in the window falls by the decay factor for each volt added to the
    preset. The first correction divides by that factor; later ones follow a secant through the
    last two runs, which also absorbs the step at the release.
    """
    preset, left = tried[-1]
    if len(tried) >= 2:
        before, before_left = tried[-2]
        if left != before_left:
            return preset - left * (preset - before) / (left - before_left)
    return preset + left / decay


def settle(time, vauto, span, found):
    """What is still to come after the window: vauto drifts towards the balance as C dv/dt = G (v_end - v).

    The drift rate comes from a straight line through the mean vauto of each period, which cancels
    the ripple, and the time constant C / G from the held runs.
    """
    period = model.PERIOD_S
    count = int(round((span.close_s - span.open_s) / period))
    if count < 4:
        raise counters.MeasureError(f"a window of {count} periods is too short to judge the settling")
    middles, means = [], []
    for index in range(count):
        piece = counters.Window(span.open_s + index * period, span.open_s + (index + 1) * period)
        middles.append((piece.open_s + piece.close_s) / 2)
        means.append(counters.average(time, vauto, piece))
    rate, _ = np.polyfit(np.array(middles) - middles[0], means, 1)
    left = found.time_constant * rate
    return Settle(float(np.mean(means)), float(rate), float(left), float(found.sensitivity * left))


# runs

class Warm:
    """Held and free runs of one corner's bench, each in its own folder under the bench's."""

    def __init__(self, bench, writer, stretch=1):
        self.bench = bench
        self.writer = writer
        self.stretch = stretch
        self.runs = 0
        self.bias = ()

    def held(self, name, charge_fc, vauto):
        """One held run; where the ring has not locked by its window, one more from the DC operating point."""
        found = self.held_once(name, charge_fc, vauto, self.bias)
        if found.delay_s is None and self.bias:
            found = self.held_once(f"{name}_longer", charge_fc, vauto, (), again=True)
        if found.delay_s is not None:
            self.bias = found.bias
        return found

    def held_once(self, name, charge_fc, vauto, bias, again=False):
        folder = self.bench.folder / name
        text = held_deck(self.bench.header_path(folder), self.bench.netlist, self.bench.vdd, self.bench.code,
                         charge_fc, vauto, self.writer, self.stretch, bias, again)
        spice.run(folder, "held", text, dict(self.bench.files))
        self.runs += 1
        trace = counters.read_trace(folder / HELD_TRACE, HELD_NAMES)
        return held_point(trace, vauto, self.bench.vdd, held_settle_periods(bias, self.stretch, again))

    def vauto_capacitance(self, name, vauto):
        folder = self.bench.folder / name
        text = capacitance_deck(self.bench.header_path(folder), self.bench.netlist, self.bench.vdd, self.bench.code,
                                vauto, self.writer)
        output = spice.run(folder, "capacitance", text, dict(self.bench.files))
        self.runs += 1
        return spice.measures(output, ["capacitance"], f"{folder}/capacitance.out")["capacitance"]

    def balance(self, name, charge_fc, guess):
        """Held runs about the guess until two of them bracket the balance closely, and the capacitance
        on vauto there, which follows vauto through the MOS capacitor's threshold."""
        points = [self.held(f"{name}_held1", charge_fc, guess - BRACKET_V),
                  self.held(f"{name}_held2", charge_fc, guess + BRACKET_V)]
        while True:
            vauto = next_vauto(points, self.bench.vdd)
            if vauto is None or any(math.isclose(vauto, point.vauto, abs_tol=1e-4) for point in points):
                found = bracket(points)
                middle = interpolate(*found) if found else guess
                return balance(points, self.vauto_capacitance(f"{name}_capacitance", middle))
            if len(points) >= MOST_POINTS:
                raise WarmError(f"no balance at {charge_fc:g} fC after {len(points)} held runs: {describe(points)}")
            points.append(self.held(f"{name}_held{len(points) + 1}", charge_fc, vauto))

    def settled_free(self, name, title, charge_fc, found, stop_s, start_s, periods, offset=0.0, extra=(),
                     names=FREE_NAMES, supply=None, step_s=STEP_S):
        """A free run from the balance, counted over whole periods from start_s, and run again from the
        end that it points to when more than the bound is still to settle; also the preset it ran from.

        The held runs measure the loop's conductance well, since the small drift of the pump's current
        that is still left in them is common to both, but their zero lies a few millivolts from the
        free loop's balance, because a held vauto carries no ripple. offset is that difference as an
        earlier run found it.
        """
        preset = found.vauto + offset
        release_s = PRESET_PERIODS * self.stretch * model.PERIOD_S
        tried = []
        for attempt in range(FREE_ATTEMPTS):
            trace = self.free(name if attempt == 0 else f"{name}_again{attempt}", title, charge_fc, preset, stop_s,
                              extra, names, supply, step_s)
            time = trace["time"]
            peaks = counters.pulse_times(time, trace["v(shape)"])
            edges = counters.rising_edges(time, trace["v(out)"], self.bench.vdd / 2)
            span = counters.window(peaks, edges, start_s, periods, model.PERIOD_S)
            result = counters.count(peaks, edges, span)
            left = settle(time, trace["v(xdut.vauto)"], span, found)
            if result.count_difference or abs(left.delay_left_s) <= SETTLE_LIMIT_S:
                break
            tried.append((preset, left.vauto_left))
            decay = math.exp(-((span.open_s + span.close_s) / 2 - release_s) / found.time_constant)
            preset = next_preset(tried, decay)
        return trace, span, result, left, preset

    def free(self, name, title, charge_fc, preset, stop_s, extra=(), names=FREE_NAMES, supply=None, step_s=STEP_S):
        folder = self.bench.folder / name
        text = free_deck(title, self.bench.header_path(folder), self.bench.netlist, self.bench.vdd, self.bench.code,
                         charge_fc, preset, stop_s, self.writer, extra, names, FREE_TRACE, self.stretch, supply,
                         self.bias, step_s)
        spice.run(folder, "free", text, dict(self.bench.files))
        self.runs += 1
        return counters.read_trace(folder / FREE_TRACE, names)
