"""The two lock counters, read from a wrdata trace of the lock bench."""

from dataclasses import dataclass

import numpy as np

from .. import spice

PULSE_PEAK_V = 1.0
PULSE_RISE_S = 10e-12
PEAK_TOLERANCE_V = 0.01

# An edge this close to an end of the window could fall on either side of it through the printing
# step or the jitter alone. 25 ps is two and a half 10 ps printing steps, eight times the 3 ps rms
# jitter row and equal to the lock_phase limit, so the edges of a train that passes lock_phase can
# block only one of the three end positions that lie a quarter period apart.
GUARD_S = 25e-12

# Four quarter-period moves try every position away from the pulses once and the first one again a
# period later. The move by half a period lands on a pulse and is always refused.
MOVES = 4


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Window:
    open_s: float
    close_s: float
    moves: int = 0


@dataclass(frozen=True)
class Count:
    pulse_count: int
    edge_count: int
    delays_s: tuple

    @property
    def count_difference(self):
        return abs(self.pulse_count - self.edge_count)

    @property
    def phase_spread_ps(self):
        if len(self.delays_s) < 2:
            raise MeasureError(f"the window pairs {len(self.delays_s)} edges with pulses, "
                               "and a phase spread needs two")
        return (max(self.delays_s) - min(self.delays_s)) * 1e12


def read_trace(path, names):
    """Columns of a wrdata file as arrays by name; the first column is the scale and must rise."""
    try:
        columns = spice.table(path, names)
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None
    arrays = {name: np.array(values, dtype=float) for name, values in columns.items()}

    scale = arrays[names[0]]
    if scale.size < 2:
        raise MeasureError(f"{path} holds {scale.size} rows, too few for a trace")
    stalls = np.flatnonzero(np.diff(scale) <= 0)
    if stalls.size:
        raise MeasureError(f"{names[0]} does not rise at line {stalls[0] + 3} of {path}")
    return arrays


def pulse_times(time, shape):
    """Peak times of the pulses of the shape voltage; a pulse cut by either end of the trace is left out."""
    time, shape = _samples(time, shape)
    above = shape > PULSE_PEAK_V / 2
    rises = np.flatnonzero(~above[:-1] & above[1:]) + 1
    falls = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    if above[0]:
        falls = falls[1:]
    rises = rises[:falls.size]

    peaks = np.array([rise + int(np.argmax(shape[rise:fall])) for rise, fall in zip(rises, falls)], dtype=int)
    if peaks.size:
        worst = peaks[np.argmax(np.abs(shape[peaks] - PULSE_PEAK_V))]
        if abs(shape[worst] - PULSE_PEAK_V) > PEAK_TOLERANCE_V:
            raise MeasureError(f"the pulse at {time[worst] * 1e9:.4f} ns peaks at {shape[worst]:.4g} V, "
                               f"not {PULSE_PEAK_V:g} V, so its corner is not a sample")
    return time[peaks]


def rising_edges(time, voltage, level):
    time, voltage = _samples(time, voltage)
    above = voltage > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    before, after = voltage[index], voltage[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def window(pulses, edges, start_s=150e-9, periods=64, period_s=0.5e-9):
    """The counting window of whole input periods, its ends at least GUARD_S from every pulse and edge."""
    pulses, edges = np.asarray(pulses, dtype=float), np.asarray(edges, dtype=float)
    middles = (pulses[:-1] + pulses[1:]) / 2
    later = middles[middles > start_s]
    if not later.size:
        raise MeasureError(f"no two pulses lie after {start_s * 1e9:g} ns, so the window cannot open")

    for move in range(MOVES + 1):
        open_s = later[0] + move * period_s / 4
        close_s = open_s + periods * period_s

        # a pulse after the close shows that the trace runs past it
        if pulses[-1] <= close_s + GUARD_S:
            raise MeasureError(f"the trace ends before the window closes at {close_s * 1e9:.4f} ns "
                               f"(last pulse at {pulses[-1] * 1e9:.4f} ns)")

        if not (_near(pulses, open_s) or _near(pulses, close_s) or _near(edges, open_s) or _near(edges, close_s)):
            return Window(float(open_s), float(close_s), move)
    raise MeasureError(f"every window tried from {later[0] * 1e9:.4f} ns has a pulse or an edge "
                       f"within {GUARD_S * 1e12:g} ps of an end")


def count(pulses, edges, window):
    pulses, edges = np.asarray(pulses, dtype=float), np.asarray(edges, dtype=float)
    inside_pulses = _inside(pulses, window)
    inside_edges = edges[_inside(edges, window)]
    _, delays = _pairs(pulses, inside_edges)
    return Count(int(np.count_nonzero(inside_pulses)), int(inside_edges.size), tuple(float(delay) for delay in delays))


def lock_time(pulses, edges, window, spread_s):
    """Start of the first pulse from which every pulse up to the window's close has one edge near the median delay."""
    pulses, edges = np.asarray(pulses, dtype=float), np.asarray(edges, dtype=float)
    result = count(pulses, edges, window)
    if not result.delays_s:
        raise MeasureError("no edge in the window is paired with a pulse, so there is no median delay")
    median = float(np.median(result.delays_s))

    # edges and delay of every pulse up to the close
    considered = int(np.count_nonzero(pulses < window.close_s))
    owners, delays = _pairs(pulses, edges)
    edge_counts = np.bincount(owners, minlength=pulses.size)
    single = (owners < considered) & (edge_counts[owners] == 1)

    # a pulse without exactly one edge keeps an infinite delay, so it is never locked
    pulse_delays = np.full(considered, np.inf)
    pulse_delays[owners[single]] = delays[single]
    locked = np.abs(pulse_delays - median) <= spread_s
    if not considered or not locked[-1]:
        raise MeasureError(f"the last pulse before the window closes at {window.close_s * 1e9:.4f} ns is not locked")
    unlocked = np.flatnonzero(~locked)
    first = unlocked[-1] + 1 if unlocked.size else 0
    return float(pulses[first] - PULSE_RISE_S)


def duty(time, voltage, level, window):
    """Percent of the window's time that the voltage is above level, between interpolated crossings."""
    time, voltage = _clipped(time, voltage, window)
    before, after = voltage[:-1], voltage[1:]
    steps = np.diff(time)
    fraction = np.zeros_like(steps)
    fraction[(before > level) & (after > level)] = 1
    rising = (before <= level) & (after > level)
    fraction[rising] = (after[rising] - level) / (after[rising] - before[rising])
    falling = (before > level) & (after <= level)
    fraction[falling] = (before[falling] - level) / (before[falling] - after[falling])
    return float(100 * np.sum(steps * fraction) / (window.close_s - window.open_s))


def average(time, values, window):
    time, values = _clipped(time, values, window)
    area = np.sum((values[:-1] + values[1:]) / 2 * np.diff(time))
    return float(area / (window.close_s - window.open_s))


def peak(time, values):
    _, values = _samples(time, values)
    return float(np.max(values))


def _samples(time, values):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"a trace of {time.shape} times and {values.shape} values")
    if time.size < 2:
        raise MeasureError(f"a trace of {time.size} samples is too short")
    return time, values


def _near(times, moment):
    return bool(times.size) and bool(np.min(np.abs(times - moment)) < GUARD_S)


def _inside(times, window):
    return (times > window.open_s) & (times < window.close_s)


def _pairs(pulses, edges):
    """Index of the last pulse before each edge and the delay from it; an edge before every pulse is left out."""
    owners = np.searchsorted(pulses, edges, side="left") - 1
    kept = owners >= 0
    owners = owners[kept]
    return owners, edges[kept] - pulses[owners]


def _clipped(time, values, window):
    """The samples inside the window, with the values interpolated at both ends."""
    time, values = _samples(time, values)
    if not time[0] <= window.open_s < window.close_s <= time[-1]:
        raise MeasureError(f"the window from {window.open_s * 1e9:.4f} ns to {window.close_s * 1e9:.4f} ns "
                           f"lies outside the trace from {time[0] * 1e9:.4f} ns to {time[-1] * 1e9:.4f} ns")
    inside = _inside(time, window)
    ends = np.interp([window.open_s, window.close_s], time, values)
    return (np.concatenate([[window.open_s], time[inside], [window.close_s]]),
            np.concatenate([[ends[0]], values[inside], [ends[1]]]))
