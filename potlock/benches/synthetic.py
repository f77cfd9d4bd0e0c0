"""Synthetic lock-bench traces for the counter tests, written to tests/cases/."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases"
COMMAND = "python3 -m potlock.benches.synthetic"
INDEX = "lock_traces.txt"
PREFIX = "counters_"
NAMES = ("time", "v(shape)", "v(out)")
HAND_NAMES = ("time", "v(out)", "i(vdd)", "v(in)")

# times in whole picoseconds, so that every corner prints exactly
PERIOD_PS = 500
PULSE_RISE_PS = 10
PULSE_BASE_PS = 20
DELAY_PS = 150
EDGE_PS = 20
HIGH_PS = 250
VDD_V = 1.2
TRACE_START_PS = 139_900
FIRST_PULSE_PS = 140_000
TRACE_STOP_PS = 183_000
FREE_RUNNING_GHZ = 1.97

# the counting window of the counters' defaults, as the locked train places it
OPEN_PS = 150_260
CLOSE_PS = OPEN_PS + 64 * PERIOD_PS
CUT_PS = 170_000

DESCRIPTIONS = {
    "locked": "the 2.0 GHz pulse train with each out edge 150 ps after its pulse's peak",
    "missing_edge": "the locked train without the out edge of the pulse peaking at 165.01 ns, inside the window",
    "skip_before": "the locked train without the out edge of the pulse peaking at 145.01 ns, before the window",
    "free_running": "out free-running at 1.97 GHz, its first edge 150 ps after the first pulse's peak",
    "guard_inside": "the locked train with the edge of the pulse at 182.01 ns moved to 24 ps after the window's close",
    "guard_outside": "the locked train with the edge of the pulse at 182.01 ns moved to 26 ps after the window's close",
    "late_first": "the locked train with the first edge in the window 20 ps late",
    "late_last": "the locked train with the last edge in the window 20 ps late",
    "empty": "an empty file",
    "header_only": "the header of the locked train and no rows",
    "truncated": "the locked train cut after its last row before 170 ns, before the window's close",
    "cut_row": "the locked train cut in the middle of its first row after 170 ns",
    "garbled_value": "the locked train with a non-number in a row inside the window",
    "garbled_header": "the locked train with v(shape) named v(shaep) in the header",
    "not_finite": "the locked train with nan in a row inside the window",
    "time_backwards": "the locked train with two rows inside the window swapped",
    "hand": "a square wave on v(out), a constant current with square pulses on i(vdd) and two humps on v(in)",
}


def header(names):
    return "".join(f" {name:<15}" for name in names) + "\n"


def row(values):
    return "".join(f"{value: .8e} " for value in values) + "\n"


def rows(times_ps, columns):
    return "".join(row([time / 1e12] + [column[index] for column in columns]) for index, time in enumerate(times_ps))


def trace(names, signals, start_ps=TRACE_START_PS, stop_ps=TRACE_STOP_PS):
    """A wrdata text of piecewise-linear signals, one row at every corner of any of them."""
    corners = {time for signal in signals for time, _ in signal if start_ps <= time <= stop_ps}
    times = sorted(corners | {start_ps, stop_ps})
    columns = []
    for signal in signals:
        signal = sorted(signal)
        columns.append(np.interp(times, [time for time, _ in signal], [value for _, value in signal]))
    return header(names) + rows(times, columns)


def pulse_peaks():
    starts = range(FIRST_PULSE_PS, TRACE_STOP_PS - PULSE_BASE_PS + 1, PERIOD_PS)
    return [start + PULSE_RISE_PS for start in starts]


def shape(peaks):
    corners = [(TRACE_START_PS, 0.0), (TRACE_STOP_PS, 0.0)]
    for peak in peaks:
        corners += [(peak - PULSE_RISE_PS, 0.0), (peak, 1.0), (peak - PULSE_RISE_PS + PULSE_BASE_PS, 0.0)]
    return corners


def out(edges):
    """A square wave with a 20 ps ramp centred on each rising edge and on each fall 250 ps later."""
    corners = [(TRACE_START_PS, 0.0), (TRACE_STOP_PS, 0.0)]
    half = EDGE_PS // 2
    for edge in edges:
        if edge + HIGH_PS + half > TRACE_STOP_PS:
            break
        corners += [(edge - half, 0.0), (edge + half, VDD_V), (edge + HIGH_PS - half, VDD_V),
                    (edge + HIGH_PS + half, 0.0)]
    return corners


def lock_trace(edges):
    return trace(NAMES, [shape(pulse_peaks()), out(edges)])


def locked_edges():
    return [peak + DELAY_PS for peak in pulse_peaks()]


def removed(edges, old):
    if old not in edges:
        raise ValueError(f"no edge at {old} ps")
    return [edge for edge in edges if edge != old]


def moved(edges, old, new):
    return sorted(removed(edges, old) + [new])


def free_running_edges():
    first = FIRST_PULSE_PS + PULSE_RISE_PS + DELAY_PS
    period = 1e3 / FREE_RUNNING_GHZ
    return [round(first + index * period) for index in range(int((TRACE_STOP_PS - first) / period) + 1)]


def row_of(text, moment_ps):
    """Index of the first line whose time is at or after the moment."""
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines[1:], 1):
        if float(line.split()[0]) >= moment_ps / 1e12:
            return lines, index
    raise ValueError(f"no row at {moment_ps} ps")


def replaced(text, moment_ps, column, word):
    lines, index = row_of(text, moment_ps)
    words = lines[index].split()
    words[column] = word
    lines[index] = "".join(f"{word:>15} " for word in words) + "\n"
    return "".join(lines)


def swapped(text, moment_ps):
    lines, index = row_of(text, moment_ps)
    lines[index], lines[index + 1] = lines[index + 1], lines[index]
    return "".join(lines)


def hand_trace():
    """The trace of the hand-calculated duty, average and peak, 0 to 2.5 ns."""
    square, current = [], [(0, 100e-6), (2500, 100e-6)]
    for period in range(5):
        base = period * PERIOD_PS
        square += [(base + 100, 0.0), (base + 120, VDD_V), (base + 300, VDD_V), (base + 340, 0.0)]
        current += [(base + 200, 100e-6), (base + 210, 400e-6), (base + 250, 400e-6), (base + 260, 100e-6)]
    square += [(0, 0.0), (2500, 0.0)]
    humps = [(0, 0.0), (400, 1.37), (800, 0.6), (1300, 1.21), (1700, 0.6), (2500, 0.6)]
    return trace(HAND_NAMES, [square, current, humps], 0, 2500)


def traces():
    """Every case by file name, with the index that names the generator."""
    edges = locked_edges()
    locked = lock_trace(edges)
    inside = [peak for peak in pulse_peaks() if OPEN_PS < peak < CLOSE_PS]
    first_inside, last_inside = inside[0] + DELAY_PS, inside[-1] + DELAY_PS
    lines, cut = row_of(locked, CUT_PS)
    texts = {
        "locked": locked,
        "missing_edge": lock_trace(removed(edges, 165_010 + DELAY_PS)),
        "skip_before": lock_trace(removed(edges, 145_010 + DELAY_PS)),
        "free_running": lock_trace(free_running_edges()),
        "guard_inside": lock_trace(moved(edges, last_inside, CLOSE_PS + 24)),
        "guard_outside": lock_trace(moved(edges, last_inside, CLOSE_PS + 26)),
        "late_first": lock_trace(moved(edges, first_inside, first_inside + 20)),
        "late_last": lock_trace(moved(edges, last_inside, last_inside + 20)),
        "empty": "",
        "header_only": header(NAMES),
        "truncated": "".join(lines[:cut]),
        "cut_row": "".join(lines[:cut]) + lines[cut][:24],
        "garbled_value": replaced(locked, 160_000, 2, "0.0O000000e+00"),
        "garbled_header": locked.replace("v(shape)", "v(shaep)", 1),
        "not_finite": replaced(locked, 160_000, 2, "nan"),
        "time_backwards": swapped(locked, 160_000),
        "hand": hand_trace(),
    }
    files = {f"{PREFIX}{name}.txt": text for name, text in texts.items()}
    listing = "".join(f"{PREFIX}{name}.txt: {DESCRIPTIONS[name]}.\n" for name in texts)
    files[INDEX] = (f"The files {PREFIX}*.txt are synthetic wrdata traces for the lock counters, written by "
                    f"{COMMAND}. Rewrite them with it, never in an editor.\n\n{listing}")
    return files


def write(folder=CASES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in traces().items():
        (folder / name).write_text(text)
        written.append(folder / name)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the synthetic traces of the counter tests.")
    parser.add_argument("--folder", default=str(CASES))
    arguments = parser.parse_args(argv)
    for target in write(arguments.folder):
        print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
