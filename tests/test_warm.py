import re
import unittest
from unittest import mock

import numpy as np

from potlock import model
from potlock.benches import counters, warm

PS = 1e-12
NS = 1e-9
PERIOD = model.PERIOD_S
SEED = re.compile(r"seed", re.IGNORECASE)
BIAS = (0.487, 0.532, 0.35, 0.689, 0.683, 0.59, 0.642)


def point(vauto, current_na, delay_ps=230.0):
    return warm.Point(vauto, current_na * 1e-9, None if delay_ps is None else delay_ps * PS)


def held_trace(periods, current, delay_s=200 * PS, step=5 * PS):
    """Pulses at every period's start, out rising delay_s after each peak, a constant held current."""
    time = np.arange(0, periods * PERIOD + step / 2, step)
    phase = np.mod(time, PERIOD)
    shape = np.clip(1 - np.abs(phase - 10 * PS) / (10 * PS), 0, None)
    rise = 10 * PS + delay_s
    ramp = np.minimum(phase - rise, rise + PERIOD / 2 - phase) / (20 * PS) + 0.5
    out = 1.2 * np.clip(ramp, 0, 1)
    return {"time": time, "v(shape)": shape, "v(out)": out, "i(vhold)": np.full(time.size, current),
            **{f"v({node})": np.full(time.size, value) for node, value in zip(warm.BIAS_NODES, BIAS)}}


class Bracket(unittest.TestCase):
    def test_sign_change_found_in_any_order(self):
        low, high = point(0.55, 200), point(0.58, -180)
        for points in ([low, high], [high, low], [high, point(0.50, 900), low]):
            self.assertEqual(warm.bracket(points), (low, high))

    def test_no_sign_change(self):
        self.assertIsNone(warm.bracket([point(0.55, 200), point(0.58, 10)]))
        self.assertIsNone(warm.bracket([point(0.55, -20), point(0.58, -180)]))

    def test_zero_current_closes_a_bracket_from_above(self):
        low, high = point(0.55, 200), point(0.58, 0)
        self.assertEqual(warm.bracket([low, high]), (low, high))


class UnlockedHolds(unittest.TestCase):
    def test_an_unlocked_point_never_closes_a_bracket(self):
        # the bogus bracket that a held run at tt and 2.5 fC gave before its ring had locked
        points = [point(0.4225, -206.8, None), point(0.4525, -296.0, 185.3), point(0.4044, 613.8, None)]
        self.assertIsNone(warm.bracket(points))
        with self.assertRaisesRegex(warm.WarmError, "fewer than two"):
            warm.next_vauto(points, 1.2)

    def test_unlocked_points_are_named(self):
        self.assertIn("(not locked)", warm.describe([point(0.4225, -206.8, None)]))


class NextHold(unittest.TestCase):
    def test_bracket_of_two_halves_is_narrow_enough(self):
        width = 2 * warm.BRACKET_V
        self.assertIsNone(warm.next_vauto([point(0.55, 200), point(0.55 + width, -200)], 1.2))

    def test_wider_bracket_asks_for_the_interpolated_zero(self):
        width = 2 * warm.BRACKET_V + 0.001
        found = warm.next_vauto([point(0.55, 100), point(0.55 + width, -200)], 1.2)
        self.assertAlmostEqual(found, 0.55 + width / 3)

    def test_a_new_point_keeps_a_quarter_of_the_bracket_from_its_ends(self):
        # the stalled search of the charge ladder at ff and 1.26 V and 8.41 fC
        points = [point(0.7398, 5.5), point(0.7706, -1340.5)]
        self.assertAlmostEqual(warm.next_vauto(points, 1.26), 0.7398 + 0.0308 / 4)
        points = [point(0.7398, 1340.5), point(0.7706, -5.5)]
        self.assertAlmostEqual(warm.next_vauto(points, 1.26), 0.7706 - 0.0308 / 4)

    def test_zero_outside_the_points_is_passed_by_a_fifth_of_a_bracket(self):
        found = warm.next_vauto([point(0.55, -200), point(0.58, -400)], 1.2)
        self.assertAlmostEqual(found, 0.52 - warm.BRACKET_V / 5)
        found = warm.next_vauto([point(0.55, 400), point(0.58, 200)], 1.2)
        self.assertAlmostEqual(found, 0.61 + warm.BRACKET_V / 5)

    def test_creeping_secant_closes_the_bracket(self):
        points = [point(0.5484, -261.0), point(0.5784, -768.7), point(0.5330, -31.7), point(0.5309, -1.2)]
        found = warm.next_vauto(points, 1.2)
        self.assertLess(found, 0.5308 - warm.BRACKET_V / 5 + 1e-4)

    def test_secant_is_clamped_to_six_half_brackets(self):
        found = warm.next_vauto([point(0.55, -1000), point(0.58, -1010)], 1.2)
        self.assertAlmostEqual(found, 0.55 - 6 * warm.BRACKET_V)
        found = warm.next_vauto([point(0.55, 1010), point(0.58, 1000)], 1.2)
        self.assertAlmostEqual(found, 0.58 + 6 * warm.BRACKET_V)

    def test_secant_stays_inside_the_supply(self):
        found = warm.next_vauto([point(0.06, -900), point(0.07, -1000)], 1.2)
        self.assertEqual(found, warm.LOWEST_V)

    def test_rising_current_has_no_stable_balance(self):
        with self.assertRaisesRegex(warm.WarmError, "no stable balance"):
            warm.next_vauto([point(0.55, -300), point(0.58, -100)], 1.2)

    def test_equal_currents_fail(self):
        with self.assertRaisesRegex(warm.WarmError, "same current"):
            warm.next_vauto([point(0.55, -300), point(0.58, -300)], 1.2)


class Balance(unittest.TestCase):
    def test_linear_current_gives_its_zero(self):
        found = warm.balance([point(0.55, 210, 228.5), point(0.58, -180, 232.1)], 1.2e-12)
        self.assertAlmostEqual(found.vauto, 0.55 + 0.03 * 210 / 390)
        self.assertAlmostEqual(found.conductance, 390e-9 / 0.03)
        self.assertAlmostEqual(found.sensitivity, 3.6 * PS / 0.03)
        self.assertAlmostEqual(found.time_constant, 1.2e-12 / (390e-9 / 0.03))

    def test_bracket_is_taken_from_any_order(self):
        points = [point(0.61, -500, 240), point(0.55, 210, 228.5), point(0.58, -180, 232.1)]
        self.assertAlmostEqual(warm.balance(points, 1.2e-12).vauto, 0.55 + 0.03 * 210 / 390)

    def test_unlocked_end_leaves_no_balance(self):
        with self.assertRaisesRegex(warm.WarmError, "not locked"):
            warm.balance([point(0.55, 210, None), point(0.58, -180)], 1.2e-12)

    def test_no_bracket_fails(self):
        with self.assertRaisesRegex(warm.WarmError, "do not bracket"):
            warm.balance([point(0.55, 210), point(0.58, 20)], 1.2e-12)

    def test_capacitance_must_be_positive(self):
        for value in (0.0, -1e-12, float("nan")):
            with self.subTest(capacitance=value), self.assertRaisesRegex(warm.WarmError, "not a capacitance"):
                warm.balance([point(0.55, 210), point(0.58, -180)], value)


class Settle(unittest.TestCase):
    def found(self, tau, sensitivity_ps_per_mv=0.12):
        conductance = 14e-9 / 1e-3
        return warm.Balance(0.56, conductance, sensitivity_ps_per_mv * PS / 1e-3, tau * conductance)

    def exponential(self, left_v, tau, periods=64):
        """vauto approaching its end value with a ripple in every period; left_v to come at the window's middle."""
        time = np.arange(0, periods * PERIOD + 1 * PS, 1 * PS)
        middle = periods * PERIOD / 2
        vauto = 0.56 - left_v * np.exp(-(time - middle) / tau) + 1e-3 * np.sin(2 * np.pi * time / PERIOD)
        return time, vauto, counters.Window(0.0, periods * PERIOD)

    def test_amount_left_from_the_drift(self):
        for left_v in (2e-3, -3e-3):
            time, vauto, span = self.exponential(left_v, 90 * NS)
            result = warm.settle(time, vauto, span, self.found(90 * NS))
            with self.subTest(left=left_v):
                self.assertAlmostEqual(result.vauto_left, left_v, delta=abs(left_v) * 0.05)
                self.assertAlmostEqual(result.delay_left_s, 0.12 * PS * left_v / 1e-3, delta=0.02 * PS)

    def test_settled_window_leaves_nothing(self):
        time, vauto, span = self.exponential(0.0, 90 * NS)
        self.assertAlmostEqual(warm.settle(time, vauto, span, self.found(90 * NS)).delay_left_s, 0.0, delta=1e-17)


    def test_short_window_fails(self):
        time, vauto, _ = self.exponential(1e-3, 90 * NS, periods=8)
        with self.assertRaisesRegex(counters.MeasureError, "too short"):
            warm.settle(time, vauto, counters.Window(0.0, 3 * PERIOD), self.found(90 * NS))

    def test_four_periods_are_enough(self):
        time, vauto, _ = self.exponential(0.0, 90 * NS, periods=8)
        found = warm.settle(time, vauto, counters.Window(0.0, 4 * PERIOD), self.found(90 * NS))
        self.assertAlmostEqual(found.vauto, 0.56, delta=1e-6)


class NextPreset(unittest.TestCase):
    """A loop ending at 0.565 V whose release lifts vauto by 1.3 mV, seen 20 ns later at a decay of 0.8."""

    @staticmethod
    def left(preset, end=0.565, step=0.0013, decay=0.8):
        return (end - (preset + step)) * decay

    def test_first_correction_divides_by_the_decay(self):
        self.assertAlmostEqual(warm.next_preset([(0.56, 0.002)], 0.8), 0.5625)

    def test_secant_finds_the_preset_below_the_end_by_the_step(self):
        tried = [(0.56, self.left(0.56))]
        tried.append((warm.next_preset(tried, 0.8), self.left(warm.next_preset(tried, 0.8))))
        self.assertAlmostEqual(warm.next_preset(tried, 0.8), 0.565 - 0.0013)
        self.assertAlmostEqual(warm.next_preset(list(reversed(tried)), 0.8), 0.565 - 0.0013)

    def test_equal_remainders_fall_back_to_the_decay(self):
        self.assertAlmostEqual(warm.next_preset([(0.56, 0.001), (0.562, 0.001)], 0.5), 0.564)


class HeldPoint(unittest.TestCase):
    def test_current_delay_and_bias(self):
        periods = warm.HELD_SETTLE_PERIODS + warm.HELD_PERIODS + 1
        found = warm.held_point(held_trace(periods, 2.1e-7), 0.55, 1.2)
        self.assertAlmostEqual(found.current, 2.1e-7, delta=1e-12)
        self.assertAlmostEqual(found.delay_s, 200 * PS, delta=0.01 * PS)
        self.assertEqual(tuple(round(value, 6) for value in found.bias), BIAS)

    def test_first_run_waits_longer(self):
        periods = warm.held_settle_periods(()) + warm.HELD_PERIODS + 1
        self.assertGreater(periods, warm.held_settle_periods(BIAS) + warm.HELD_PERIODS + 1)
        found = warm.held_point(held_trace(periods, 2.1e-7), 0.55, 1.2, warm.held_settle_periods(()))
        self.assertAlmostEqual(found.current, 2.1e-7, delta=1e-12)
        with self.assertRaises(counters.MeasureError):
            warm.held_point(held_trace(periods - 2, 2.1e-7), 0.55, 1.2, warm.held_settle_periods(()))

    def test_short_trace_fails(self):
        periods = warm.HELD_SETTLE_PERIODS + warm.HELD_PERIODS - 2
        with self.assertRaises(counters.MeasureError):
            warm.held_point(held_trace(periods, 2.1e-7), 0.55, 1.2)

    def test_current_that_steps_inside_the_window_is_time_weighted(self):
        # The window opens midway between the pulses of periods 15 and 16, and the current falls to zero
        # over the 5 ps sample that ends half a period later.
        trace = held_trace(warm.HELD_SETTLE_PERIODS + warm.HELD_PERIODS + 1, 1e-6)
        opens = 10 * PS + (warm.HELD_SETTLE_PERIODS - 0.5) * PERIOD
        trace["i(vhold)"] = np.where(trace["time"] < opens + PERIOD / 2, 1e-6, 0.0)
        found = warm.held_point(trace, 0.55, 1.2)
        expected = 1e-6 * (PERIOD / 2 - 2.5 * PS) / (warm.HELD_PERIODS * PERIOD)
        self.assertAlmostEqual(found.current, expected, delta=1e-12)

    def test_unlocked_ring_leaves_the_delay_out(self):
        trace = held_trace(warm.HELD_SETTLE_PERIODS + warm.HELD_PERIODS + 1, -1e-7)
        trace["v(out)"] = np.zeros(trace["time"].size)
        self.assertIsNone(warm.held_point(trace, 0.55, 1.2).delay_s)


class Decks(unittest.TestCase):
    def test_held_deck(self):
        text = warm.held_deck("header.spice", "cells.spice", 1.2, 13, 10, 0.5634, "test")
        self.assertIn("Vhold xdut.vauto 0 0.563400", text)
        self.assertNotIn(".ic", text)
        self.assertIsNone(SEED.search(text))

    def test_held_deck_stops_after_its_window_and_saves_its_vectors(self):
        saved = ("wrdata held.txt v(shape) v(out) i(vhold) v(xdut.nbias) v(xdut.pbias) v(xdut.tail) v(in) "
                 "v(xdut.n1) v(xdut.reset) v(xdut.out_b)")
        cases = {((), 1, False): 50 + 10 + 1, (BIAS, 1, False): 16 + 10 + 1, ((), 2, False): 100 + 10 + 1,
                 (BIAS, 2, False): 32 + 10 + 1, ((), 1, True): 60 + 10 + 1, ((), 2, True): 120 + 10 + 1}
        for (bias, stretch, again), periods in cases.items():
            text = warm.held_deck("h", "c", 1.2, 13, 10, 0.5634, "test", stretch, bias, again)
            with self.subTest(bias=bool(bias), stretch=stretch, again=again):
                self.assertIn(f"tran 10p {periods * PERIOD * 1e9:g}n\n", text)
                self.assertIn(saved + "\n", text)
                self.assertIn(saved.replace("wrdata held.txt", ".save") + "\n.control\n", text)

    def test_free_deck_stops_where_asked_and_saves_its_vectors(self):
        text = warm.free_deck("free", "h", "c", 1.2, 13, 10, 0.52, 45.5 * NS, "test")
        self.assertIn("tran 10p 45.5n\n", text)
        self.assertIn("wrdata free.txt v(shape) v(in) v(out) v(xdut.vauto) i(vdd)\n", text)
        names = ["time", "v(shape)", "v(out)"]
        text = warm.free_deck("free", "h", "c", 1.2, 13, 10, 0.52, 45.5 * NS, "test", names=names, trace="step.txt",
                              step_s=2 * PS)
        self.assertIn("tran 2p 45.5n\n", text)
        self.assertIn("wrdata step.txt v(shape) v(out)\n", text)
        self.assertIn(".save v(shape) v(out)\n.control\n", text)

    def test_capacitance_deck_opens_the_loop(self):
        text = warm.capacitance_deck("header.spice", "cells.spice", 1.2, 13, 0.5634, "test")
        self.assertIn("Vhold xdut.vauto 0 dc 0.563400 ac 1", text)
        self.assertIn("Vopen in 0 0.6", text)
        self.assertIn("print capacitance", text)
        self.assertIsNone(SEED.search(text))

    def test_later_decks_start_the_bias_where_it_settled(self):
        text = warm.held_deck("header.spice", "cells.spice", 1.2, 13, 10, 0.5634, "test", bias=BIAS)
        line = (".ic v(xdut.nbias)=0.487000 v(xdut.pbias)=0.532000 v(xdut.tail)=0.350000 v(in)=0.689000 "
                "v(xdut.n1)=0.683000 v(xdut.reset)=0.590000 v(xdut.out_b)=0.642000")
        self.assertIn(line, text)
        text = warm.free_deck("free", "h", "c", 1.2, 13, 10, 0.52, 40 * NS, "test", bias=BIAS)
        self.assertIn(line, text)

    def test_free_deck_releases_after_the_preset(self):
        text = warm.free_deck("free", "header.spice", "cells.spice", 1.2, 13, 8.41, 0.52, 40 * NS, "test")
        release = warm.PRESET_PERIODS * PERIOD * 1e9
        self.assertIn(f"Vrelease release 0 PWL(0 1 {release:g}n 1 {release + 0.01:g}n 0)", text)
        self.assertIn("Vpreset preset 0 0.520000", text)
        self.assertIn("pulses_8.41fc.spice", text)
        self.assertIsNone(SEED.search(text))

    def test_supply_replaces_the_constant(self):
        text = warm.free_deck("free", "h", "c", 1.2, 13, 10, 0.52, 40 * NS, "test", supply="PWL(0 1.2 50n 1.21)")
        self.assertIn("Vdd vdd 0 PWL(0 1.2 50n 1.21)", text)


class Held(unittest.TestCase):
    """Warm.held over a fake single run that locks or not as told."""

    def runs(self, outcomes):
        runs = warm.Warm(mock.Mock(vdd=1.2, code=13, corner="tt"), "test")
        calls = []
        self.again = []

        def held_once(name, charge_fc, vauto, bias, again=False):
            calls.append((name, bias))
            self.again.append(again)
            locked = outcomes[len(calls) - 1]
            return warm.Point(vauto, 1e-7, 230 * PS if locked else None, (0.5 + len(calls) / 100,) * 7)

        runs.held_once = held_once
        return runs, calls

    def test_first_run_waits_long_and_keeps_its_bias(self):
        runs, calls = self.runs([True, True])
        first = runs.held("step_held1", 10, 0.55)
        self.assertEqual(calls, [("step_held1", ())])
        self.assertEqual(runs.bias, first.bias)
        runs.held("step_held2", 10, 0.58)
        self.assertEqual(calls[1], ("step_held2", first.bias))

    def test_unlocked_run_from_a_bias_is_run_again_without_it(self):
        runs, calls = self.runs([True, False, True])
        runs.held("step_held1", 10, 0.55)
        bias = runs.bias
        found = runs.held("step_held2", 10, 0.58)
        self.assertEqual(calls[1:], [("step_held2", bias), ("step_held2_longer", ())])
        self.assertEqual(self.again, [False, False, True])
        self.assertEqual(found.delay_s, 230 * PS)
        self.assertEqual(runs.bias, found.bias)

    def test_unlocked_first_run_is_not_repeated_and_keeps_no_bias(self):
        runs, calls = self.runs([False, False])
        found = runs.held("step_held1", 10, 0.55)
        self.assertEqual(len(calls), 1)
        self.assertIsNone(found.delay_s)
        self.assertEqual(runs.bias, ())

    def test_run_that_stays_unlocked_keeps_the_old_bias(self):
        runs, calls = self.runs([True, False, False])
        runs.held("step_held1", 10, 0.55)
        bias = runs.bias
        self.assertIsNone(runs.held("step_held2", 10, 0.58).delay_s)
        self.assertEqual(len(calls), 3)
        self.assertEqual(runs.bias, bias)


class SettleBound(unittest.TestCase):
    """Warm.settled_free against the bound on the delay still to settle, with the settling given."""

    found = warm.Balance(0.56, 14e-6, 0.12 * PS / 1e-3, 1.2e-12)

    def presets(self, lefts_s):
        runs = warm.Warm(mock.Mock(vdd=1.2, code=13, corner="tt"), "test")
        presets = []

        def free(name, title, charge_fc, preset, stop_s, *options):
            presets.append(preset)
            trace = held_trace(20, 0.0)
            trace["v(xdut.vauto)"] = np.full(trace["time"].size, preset)
            return trace

        def settle(time, vauto, span, found):
            left = lefts_s[len(presets) - 1]
            return warm.Settle(0.56, 0.0, left / found.sensitivity, left)

        runs.free = free
        with mock.patch.object(warm, "settle", settle):
            runs.settled_free("step", "test", 10, self.found, 20 * PERIOD, 5 * PERIOD, 10)
        return presets

    def test_delay_exactly_at_the_bound_ends_after_one_run(self):
        for left in (warm.SETTLE_LIMIT_S, -warm.SETTLE_LIMIT_S):
            with self.subTest(left=left):
                self.assertEqual(len(self.presets([left, 0.0])), 1)

    def test_delay_just_past_the_bound_runs_again(self):
        for left in (0.51 * PS, -0.51 * PS):
            with self.subTest(left=left):
                self.assertEqual(len(self.presets([left, 0.0])), 2)


if __name__ == "__main__":
    unittest.main()
