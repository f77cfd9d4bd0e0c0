import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from potlock.benches import counters, synthetic
from potlock.benches.counters import MeasureError, Window

CASES = Path(__file__).resolve().parent / "cases"
NAMES = list(synthetic.NAMES)
HAND_NAMES = list(synthetic.HAND_NAMES)
LEVEL_V = 0.6
PERIOD_S = 0.5e-9
PS = 1e-12

# the locked train's window, first midpoint between pulse peaks after 150 ns
OPEN_S = 150.26e-9
CLOSE_S = 182.26e-9

# Boundary cases use whole multiples of 2**-40 s, far below 2**53 of them, so that every sum, midpoint
# and comparison of their times is exact in float64 and a tie is a true tie.
UNIT_S = 2.0 ** -40


def measure(name):
    trace = counters.read_trace(CASES / f"counters_{name}.txt", NAMES)
    pulses = counters.pulse_times(trace["time"], trace["v(shape)"])
    edges = counters.rising_edges(trace["time"], trace["v(out)"], LEVEL_V)
    span = counters.window(pulses, edges)
    return pulses, edges, span, counters.count(pulses, edges, span)


def train(stop_s=183e-9, delay_s=150 * PS):
    pulses = np.arange(280, int((stop_s - 10 * PS) / PERIOD_S) + 1) * PERIOD_S + 10 * PS
    return pulses, pulses + delay_s


def hand():
    return counters.read_trace(CASES / "counters_hand.txt", HAND_NAMES)


class Generator(unittest.TestCase):
    def test_committed_traces_are_reproduced(self):
        with tempfile.TemporaryDirectory() as folder:
            written = synthetic.write(folder)
            self.assertGreater(len(written), 10)
            for path in written:
                with self.subTest(file=path.name):
                    self.assertEqual(path.read_bytes(), (CASES / path.name).read_bytes())

    def test_no_stray_trace(self):
        expected = {name for name in synthetic.traces() if name.startswith(synthetic.PREFIX)}
        self.assertEqual({path.name for path in CASES.glob(f"{synthetic.PREFIX}*")}, expected)

    def test_files_are_small(self):
        for name in synthetic.traces():
            with self.subTest(file=name):
                self.assertLess((CASES / name).stat().st_size, 100_000)

    def test_layout_is_ngspice_wrdata(self):
        deck = "\n".join(["wrdata layout", "vshape shape 0 pwl(0 0 10p 1 20p -0.25 500p 0)",
                          "vcurrent_source_with_a_long_name out 0 1.2", "r1 out 0 1k", ".control",
                          "set wr_vecnames", "set wr_singlescale", "tran 10p 200p",
                          "wrdata trace.txt v(shape) i(vcurrent_source_with_a_long_name)", ".endc", ".end", ""])
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "layout.sp").write_text(deck)
            result = subprocess.run(["ngspice", "-b", "layout.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=60)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            lines = Path(folder, "trace.txt").read_text().splitlines(keepends=True)
        self.assertEqual(lines[0], synthetic.header(["time", "v(shape)", "i(vcurrent_source_with_a_long_name)"]))
        self.assertGreater(len(lines), 10)
        for line in lines[1:]:
            self.assertEqual(line, synthetic.row([float(word) for word in line.split()]))


class Traces(unittest.TestCase):
    def test_locked(self):
        pulses, edges, span, result = measure("locked")
        self.assertAlmostEqual(span.open_s, OPEN_S, delta=0.01 * PS)
        self.assertAlmostEqual(span.close_s, CLOSE_S, delta=0.01 * PS)
        self.assertEqual(span.moves, 0)
        self.assertEqual((result.pulse_count, result.edge_count, result.count_difference), (64, 64, 0))
        self.assertLess(result.phase_spread_ps, 0.01)
        self.assertEqual(len(result.delays_s), 64)
        self.assertAlmostEqual(min(result.delays_s), 150 * PS, delta=0.01 * PS)
        self.assertAlmostEqual(counters.lock_time(pulses, edges, span, 10 * PS), 140e-9, delta=0.01 * PS)

    def test_pulses_of_the_locked_train(self):
        pulses = measure("locked")[0]
        self.assertEqual(pulses.size, 86)
        self.assertAlmostEqual(pulses[0], 140.01e-9, delta=0.01 * PS)
        self.assertLess(np.max(np.abs(np.diff(pulses) - PERIOD_S)), 0.01 * PS)

    def test_missing_edge_in_window(self):
        pulses, edges, span, result = measure("missing_edge")
        self.assertEqual((result.pulse_count, result.edge_count, result.count_difference), (64, 63, 1))
        self.assertLess(result.phase_spread_ps, 0.01)
        self.assertAlmostEqual(counters.lock_time(pulses, edges, span, 10 * PS), 165.5e-9, delta=0.01 * PS)

    def test_missing_edge_before_window(self):
        pulses, edges, span, result = measure("skip_before")
        self.assertEqual(result.count_difference, 0)
        self.assertAlmostEqual(counters.lock_time(pulses, edges, span, 10 * PS), 145.5e-9, delta=0.01 * PS)

    def test_free_running_ring(self):
        # 32 ns at 1.97 GHz holds 63.04 edge periods, and the guard keeps 50 ps of them from the ends, so
        # such a ring always reads 63 edges for 64 pulses; the spread catches it on its own as well.
        pulses, edges, span, result = measure("free_running")
        self.assertEqual((result.pulse_count, result.edge_count, result.count_difference), (64, 63, 1))
        self.assertGreater(result.phase_spread_ps, 400)
        with self.assertRaises(MeasureError):
            counters.lock_time(pulses, edges, span, 25 * PS)

    def test_edge_inside_guard_moves_window(self):
        _, _, span, result = measure("guard_inside")
        self.assertEqual(span.moves, 1)
        self.assertAlmostEqual(span.open_s, OPEN_S + PERIOD_S / 4, delta=0.01 * PS)
        self.assertAlmostEqual(span.close_s, CLOSE_S + PERIOD_S / 4, delta=0.01 * PS)
        self.assertEqual((result.pulse_count, result.edge_count, result.count_difference), (64, 64, 0))
        self.assertAlmostEqual(result.phase_spread_ps, 124, delta=0.01)

    def test_edge_outside_guard_keeps_window(self):
        _, _, span, result = measure("guard_outside")
        self.assertEqual(span.moves, 0)
        self.assertEqual((result.pulse_count, result.edge_count, result.count_difference), (64, 63, 1))

    def test_late_edge_in_either_order(self):
        first = measure("late_first")[3]
        last = measure("late_last")[3]
        self.assertAlmostEqual(first.phase_spread_ps, 20, delta=0.01)
        self.assertAlmostEqual(last.phase_spread_ps, 20, delta=0.01)
        self.assertEqual(first.count_difference, 0)
        self.assertEqual(last.count_difference, 0)

    def test_bad_files_fail(self):
        for name in ("empty", "header_only", "truncated", "cut_row", "garbled_value", "garbled_header",
                     "not_finite", "time_backwards"):
            with self.subTest(case=name), self.assertRaises(MeasureError):
                measure(name)

    def test_bad_files_fail_when_read(self):
        for name in ("empty", "header_only", "cut_row", "garbled_value", "garbled_header", "not_finite",
                     "time_backwards"):
            with self.subTest(case=name), self.assertRaises(MeasureError):
                counters.read_trace(CASES / f"counters_{name}.txt", NAMES)

    def test_truncated_file_fails_at_window(self):
        trace = counters.read_trace(CASES / "counters_truncated.txt", NAMES)
        self.assertLess(trace["time"][-1], 170e-9)
        pulses = counters.pulse_times(trace["time"], trace["v(shape)"])
        edges = counters.rising_edges(trace["time"], trace["v(out)"], LEVEL_V)
        with self.assertRaisesRegex(MeasureError, "ends before the window closes"):
            counters.window(pulses, edges)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            counters.read_trace(CASES / "counters_nothing.txt", NAMES)

    def test_missing_column_fails(self):
        with self.assertRaises(MeasureError):
            counters.read_trace(CASES / "counters_locked.txt", NAMES + ["v(in)"])


class HandCalculations(unittest.TestCase):
    def test_duty_of_whole_periods(self):
        # out rises from 0 to 1.2 V between 100 ps and 120 ps of each 500 ps period, crossing 0.6 V at 110 ps,
        # and falls between 300 ps and 340 ps, crossing at 320 ps, so it is high for 210 ps a period.
        # Four periods from 50 ps to 2050 ps: 4 * 210 / 2000 = 42 %.
        trace = hand()
        self.assertAlmostEqual(counters.duty(trace["time"], trace["v(out)"], LEVEL_V, Window(50 * PS, 2050 * PS)),
                               42.0, places=6)

    def test_duty_at_a_low_level(self):
        # At 0.3 V the rise crosses at 105 ps and the fall at 330 ps, so out is high for 225 ps a period,
        # and 4 * 225 / 2000 = 45 %.
        trace = hand()
        self.assertAlmostEqual(counters.duty(trace["time"], trace["v(out)"], 0.3, Window(50 * PS, 2050 * PS)),
                               45.0, places=6)

    def test_duty_closing_while_high(self):
        # From 50 ps to 1230 ps: high from 110 to 320, 610 to 820 and 1110 to the close at 1230 ps,
        # 210 + 210 + 120 = 540 ps of 1180 ps, 45.7627 %.
        trace = hand()
        self.assertAlmostEqual(counters.duty(trace["time"], trace["v(out)"], LEVEL_V, Window(50 * PS, 1230 * PS)),
                               100 * 540 / 1180, places=6)

    def test_average_current(self):
        # 100 uA with a 300 uA pulse in each period, ramps of 10 ps and 40 ps flat, so 300 uA * 50 ps = 15 fC.
        # Four periods from 50 ps to 2050 ps: 100 uA + 4 * 15 fC / 2000 ps = 130 uA.
        trace = hand()
        self.assertAlmostEqual(counters.average(trace["time"], trace["i(vdd)"], Window(50 * PS, 2050 * PS)),
                               130e-6, delta=1e-12)

    def test_peak(self):
        # v(in) rises to 1.37 V at 400 ps, then to 1.21 V at 1300 ps, so the peak is 1.37 V.
        trace = hand()
        self.assertAlmostEqual(counters.peak(trace["time"], trace["v(in)"]), 1.37, places=9)

    def test_peak_in_either_order(self):
        time = [0, 1, 2, 3, 4]
        self.assertEqual(counters.peak(time, [0, 1.37, 0.6, 1.21, 0.6]), 1.37)
        self.assertEqual(counters.peak(time, [0, 1.21, 0.6, 1.37, 0.6]), 1.37)

    def test_window_outside_trace_fails(self):
        trace = hand()
        for span in (Window(-10 * PS, 1000 * PS), Window(1000 * PS, 2600 * PS)):
            with self.subTest(window=span):
                with self.assertRaises(MeasureError):
                    counters.duty(trace["time"], trace["v(out)"], LEVEL_V, span)
                with self.assertRaises(MeasureError):
                    counters.average(trace["time"], trace["i(vdd)"], span)


class TraceEnds(unittest.TestCase):
    # 65 samples 16 units apart; out rises to 1.2 V between samples 32 and 33 and stays high to the end,
    # so at 0.6 V it is high for 31.5 of the 64 steps, 49.21875 %
    STEP_S = 16 * UNIT_S

    def trace(self):
        index = np.arange(65)
        return index * self.STEP_S, np.where(index >= 33, 1.2, 0.0), index.astype(float)

    def test_window_closing_on_the_last_sample(self):
        time, out, ramp = self.trace()
        span = Window(8 * self.STEP_S, time[-1])
        self.assertEqual(span.close_s, 64 * self.STEP_S)
        self.assertAlmostEqual(counters.duty(time, out, LEVEL_V, span), 100 * 31.5 / 56, places=9)
        # the ramp's average from sample 8 to sample 64
        self.assertAlmostEqual(counters.average(time, ramp, span), 36.0, places=9)
        self.assertAlmostEqual(counters.duty(time, out, LEVEL_V, Window(0.0, time[-1])), 49.21875, places=9)

    def test_window_closing_a_step_past_the_end(self):
        time, out, ramp = self.trace()
        span = Window(8 * self.STEP_S, time[-1] + self.STEP_S)
        with self.assertRaisesRegex(MeasureError, "lies outside the trace"):
            counters.duty(time, out, LEVEL_V, span)
        with self.assertRaisesRegex(MeasureError, "lies outside the trace"):
            counters.average(time, ramp, span)


class Edges(unittest.TestCase):
    def test_interpolated_rising_edges(self):
        edges = counters.rising_edges([0, 1, 2, 3], [0, 1, 0, 2], 0.5)
        np.testing.assert_allclose(edges, [0.5, 2.25])

    def test_touching_the_level_is_no_edge(self):
        self.assertEqual(counters.rising_edges([0, 1, 2], [0, 0.5, 0], 0.5).size, 0)

    def test_rising_from_the_level(self):
        np.testing.assert_allclose(counters.rising_edges([0, 1, 2, 3], [0, 0.5, 0.5, 1], 0.5), [2])

    def test_pulses_cut_by_the_ends_are_left_out(self):
        time = [0, 10, 20, 30, 40, 50, 60]
        shape = [1, 0, 0, 1, 0, 0, 1]
        np.testing.assert_allclose(counters.pulse_times(time, shape), [30])

    def test_low_peak_fails(self):
        with self.assertRaises(MeasureError):
            counters.pulse_times([0, 10, 20, 30], [0, 0.98, 0, 0])

    def test_unequal_lengths_fail(self):
        with self.assertRaises(MeasureError):
            counters.rising_edges([0, 1, 2], [0, 1], 0.5)


class Windows(unittest.TestCase):
    def test_edge_just_inside_guard_of_open(self):
        pulses, edges = train()
        edges = np.sort(np.append(edges, OPEN_S - 24 * PS))
        self.assertEqual(counters.window(pulses, edges).moves, 1)

    def test_edge_just_outside_guard_of_open(self):
        pulses, edges = train()
        edges = np.sort(np.append(edges, OPEN_S - 26 * PS))
        self.assertEqual(counters.window(pulses, edges).moves, 0)

    def test_last_move(self):
        # Edges block the midpoint and the quarter and three-quarter positions, and the half is on a pulse,
        # so the fourth move, a whole period on, is the first clear one.
        pulses, edges = train(stop_s=185e-9)
        blocks = OPEN_S + np.array([0, 1, 3]) * PERIOD_S / 4 + 5 * PS
        span = counters.window(pulses, np.sort(np.concatenate([edges, blocks])))
        self.assertEqual(span.moves, 4)
        self.assertAlmostEqual(span.open_s, OPEN_S + PERIOD_S, delta=0.01 * PS)

    def test_moves_run_out(self):
        pulses, edges = train(stop_s=185e-9)
        blocks = OPEN_S + np.array([0, 1, 3, 4]) * PERIOD_S / 4 + 5 * PS
        with self.assertRaisesRegex(MeasureError, "every window tried"):
            counters.window(pulses, np.sort(np.concatenate([edges, blocks])))

    def test_pulse_inside_guard_of_close(self):
        pulses, edges = train()
        pulses = np.sort(np.append(pulses, CLOSE_S + 20 * PS))
        self.assertEqual(counters.window(pulses, edges).moves, 1)

    def test_trace_ending_at_close_fails(self):
        pulses, edges = train(stop_s=CLOSE_S)
        with self.assertRaisesRegex(MeasureError, "ends before the window closes"):
            counters.window(pulses, edges)

    def test_trace_ending_before_a_moved_close_fails(self):
        pulses, edges = train(stop_s=CLOSE_S + 0.3e-9)
        blocks = OPEN_S + np.array([0, 1]) * PERIOD_S / 4 + 5 * PS
        edges = np.sort(np.concatenate([edges, blocks]))
        with self.assertRaisesRegex(MeasureError, "ends before the window closes"):
            counters.window(pulses, edges)

    def test_trace_ending_one_pulse_after_close(self):
        pulses, edges = train(stop_s=CLOSE_S + 0.3e-9)
        self.assertEqual(counters.window(pulses, edges).moves, 0)

    def exact_train(self):
        period = 550 * UNIT_S
        pulses = np.arange(270, 381) * period
        return pulses, pulses + 165 * UNIT_S, period

    def test_start_on_a_middle_opens_at_the_next(self):
        pulses, edges, period = self.exact_train()
        middle = (300 * 550 + 275) * UNIT_S
        self.assertEqual((pulses[30] + pulses[31]) / 2, middle)
        span = counters.window(pulses, edges, start_s=middle, period_s=period)
        self.assertEqual((span.open_s, span.moves), (middle + period, 0))

    def test_start_just_before_a_middle_opens_at_it(self):
        pulses, edges, period = self.exact_train()
        middle = (300 * 550 + 275) * UNIT_S
        span = counters.window(pulses, edges, start_s=np.nextafter(middle, 0.0), period_s=period)
        self.assertEqual((span.open_s, span.moves), (middle, 0))

    def test_no_pulse_after_start_fails(self):
        pulses, edges = train(stop_s=150e-9)
        with self.assertRaises(MeasureError):
            counters.window(pulses, edges)


class Counts(unittest.TestCase):
    def test_no_edge_gives_counts_but_no_spread(self):
        pulses, _ = train()
        result = counters.count(pulses, [], Window(OPEN_S, CLOSE_S))
        self.assertEqual((result.pulse_count, result.edge_count, result.count_difference), (64, 0, 64))
        with self.assertRaises(MeasureError):
            result.phase_spread_ps

    def test_no_pulse_gives_counts_but_no_spread(self):
        _, edges = train()
        result = counters.count([], edges, Window(OPEN_S, CLOSE_S))
        self.assertEqual((result.pulse_count, result.edge_count, result.count_difference), (0, 64, 64))
        with self.assertRaises(MeasureError):
            result.phase_spread_ps

    def test_one_pair_has_no_spread(self):
        pulses, edges = train()
        result = counters.count(pulses, edges[edges < 151e-9], Window(OPEN_S, CLOSE_S))
        self.assertEqual(len(result.delays_s), 1)
        with self.assertRaises(MeasureError):
            result.phase_spread_ps

    def test_two_pairs_give_a_spread_in_either_order(self):
        for delays in ((150 * PS, 170 * PS), (170 * PS, 150 * PS)):
            with self.subTest(delays=delays):
                self.assertAlmostEqual(counters.Count(2, 2, delays).phase_spread_ps, 20, delta=1e-9)
        with self.assertRaisesRegex(MeasureError, "pairs 1 edges"):
            counters.Count(1, 1, (150 * PS,)).phase_spread_ps

    def test_two_pairs_in_the_window(self):
        pulses, edges = train()
        edges = edges[edges < 151.5e-9]
        edges[-1] += 20 * PS
        result = counters.count(pulses, edges, Window(OPEN_S, CLOSE_S))
        self.assertEqual(len(result.delays_s), 2)
        self.assertAlmostEqual(result.phase_spread_ps, 20, delta=0.01)

    def test_edge_paired_with_pulse_before_the_window(self):
        # a delay of 300 ps puts the first edge in the window after a pulse outside it
        pulses, edges = train(delay_s=300 * PS)
        result = counters.count(pulses, edges, Window(OPEN_S, CLOSE_S))
        self.assertEqual((result.pulse_count, result.edge_count), (64, 64))
        self.assertAlmostEqual(min(result.delays_s), 300 * PS, delta=0.01 * PS)
        self.assertLess(result.phase_spread_ps, 0.01)

    def test_early_and_late_edge_in_both_orders(self):
        pulses, edges = train()
        first, last = np.flatnonzero((edges > OPEN_S) & (edges < CLOSE_S))[[0, -1]]
        spreads = []
        for early, late in ((first, last), (last, first)):
            moved = edges.copy()
            moved[early] -= 10 * PS
            moved[late] += 20 * PS
            spreads.append(counters.count(pulses, moved, Window(OPEN_S, CLOSE_S)).phase_spread_ps)
        self.assertAlmostEqual(spreads[0], 30, delta=0.01)
        self.assertAlmostEqual(spreads[1], 30, delta=0.01)


class LockTime(unittest.TestCase):
    def shifted(self, shift_s, at_s=160e-9):
        pulses, edges = train()
        edges[np.argmin(np.abs(pulses - at_s))] += shift_s
        return counters.lock_time(pulses, edges, Window(OPEN_S, CLOSE_S), 10 * PS)

    def test_delay_just_within_spread(self):
        self.assertAlmostEqual(self.shifted(9 * PS), 140e-9, delta=0.01 * PS)
        self.assertAlmostEqual(self.shifted(-9 * PS), 140e-9, delta=0.01 * PS)

    def test_delay_just_past_spread(self):
        self.assertAlmostEqual(self.shifted(11 * PS), 160.5e-9, delta=0.01 * PS)
        self.assertAlmostEqual(self.shifted(-11 * PS), 160.5e-9, delta=0.01 * PS)

    def test_last_break_counts_in_either_order(self):
        for missing, doubled in ((145.01e-9, 160.01e-9), (160.01e-9, 145.01e-9)):
            with self.subTest(missing=missing):
                pulses, edges = train()
                edges = np.delete(edges, np.argmin(np.abs(pulses - missing)))
                # the extra edge comes first, so the pulse's last edge has the ordinary delay
                edges = np.sort(np.append(edges, doubled + 60 * PS))
                self.assertAlmostEqual(counters.lock_time(pulses, edges, Window(OPEN_S, CLOSE_S), 10 * PS),
                                       160.5e-9, delta=0.01 * PS)

    def test_unlocked_at_close_fails(self):
        pulses, edges = train()
        edges = edges[edges < 182e-9]
        with self.assertRaises(MeasureError):
            counters.lock_time(pulses, edges, Window(OPEN_S, CLOSE_S), 10 * PS)

    def test_no_edge_in_window_fails(self):
        pulses, _ = train()
        with self.assertRaises(MeasureError):
            counters.lock_time(pulses, [], Window(OPEN_S, CLOSE_S), 10 * PS)


if __name__ == "__main__":
    unittest.main()
