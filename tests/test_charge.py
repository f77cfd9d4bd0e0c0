import json
import math
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO
from pathlib import Path
from unittest import mock

import numpy as np

from potlock import codes, model
from potlock.benches import charge, counters, pulses, warm

PS = 1e-12
NS = 1e-9
PERIOD = model.PERIOD_S
LIMITS = (0.0, 25.0)


def step(charge_fc, locked=True):
    return charge.Step(charge_fc, locked, "" if locked else "unlocked", 0.56, 230 * PS, 0.1, 0.01 * PS)


def free_trace(stretch=1, delays=None, skip=None, step_s=5 * PS):
    """A free run: pulses at every period's start, out rising at the given delay after each peak."""
    stop = charge.stop_s(stretch)
    time = np.arange(0, stop + step_s / 2, step_s)
    index = np.floor(time / PERIOD).astype(int)
    phase = time - index * PERIOD
    shape = np.clip(1 - np.abs(phase - 10 * PS) / (10 * PS), 0, None)
    count = index.max() + 1
    delay = np.full(count, 220 * PS) if delays is None else np.asarray(delays)
    rise = 10 * PS + delay[index]
    ramp = np.minimum(phase - rise, rise + PERIOD / 2 - phase) / (20 * PS) + 0.5
    out = 1.2 * np.clip(ramp, 0, 1)
    if skip is not None:
        out[index == skip] = 0.0
    return {"time": time, "v(shape)": shape, "v(out)": out, "v(xdut.vauto)": np.full(time.size, 0.56)}


def found():
    return warm.Balance(0.56, 14e-6, 0.12 * PS / 1e-3, 1.2e-12)


class Ladder(unittest.TestCase):
    def test_ladder_runs_by_quarter_octaves_then_half_octaves(self):
        ladder = pulses.LADDER_FC
        self.assertEqual(ladder[0], 10.0)
        for high, low in zip(ladder, ladder[1:]):
            octave = 0.25 if high > 5.0 else 0.5
            self.assertAlmostEqual(low / high, 2 ** -octave, delta=0.005, msg=(high, low))

    def test_floor_keeps_its_own_step(self):
        self.assertEqual(charge.ladder(2.5)[-1], 2.5)
        self.assertEqual(charge.ladder(2.51)[-1], 3.54)
        self.assertEqual(len(charge.ladder(1.25)), 9)
        self.assertEqual(len(charge.ladder()), 7)

    def test_floor_a_hair_from_a_step(self):
        self.assertEqual(charge.ladder(2.5 + 0.5e-9)[-1], 2.5)
        self.assertEqual(charge.ladder(2.5 + 1.5e-9)[-1], 3.54)

    def test_window_spans_the_same_periods_at_every_stretch(self):
        for stretch in (1, 2, 3):
            with self.subTest(stretch=stretch):
                span = charge.stop_s(stretch) - charge.count_start(stretch)
                self.assertAlmostEqual(span / PERIOD, charge.WINDOW_PERIODS + 3, delta=1e-9)
                self.assertGreaterEqual(charge.count_start(stretch), warm.window_start(stretch))

    def test_floor_above_the_first_step_fails(self):
        with self.assertRaisesRegex(charge.ChargeError, "no step"):
            charge.ladder(10.01)

    def test_every_step_has_its_train(self):
        for charge_fc in pulses.LADDER_FC:
            self.assertTrue(pulses.path(charge_fc).is_file(), charge_fc)


class LeastCharge(unittest.TestCase):
    def test_unbroken_run_from_the_first(self):
        self.assertEqual(charge.least_charge([step(10), step(8.41), step(7.07, False)]), 8.41)

    def test_a_locked_step_after_a_break_does_not_count(self):
        steps = [step(10), step(8.41, False), step(7.07)]
        self.assertEqual(charge.least_charge(steps), 10)

    def test_first_step_unlocked_gives_nothing(self):
        self.assertIsNone(charge.least_charge([step(10, False)]))
        self.assertIsNone(charge.least_charge([step(10, False), step(8.41)]))

    def test_every_step_locked(self):
        self.assertEqual(charge.least_charge([step(10), step(8.41), step(7.07)]), 7.07)


class Guess(unittest.TestCase):
    def test_first_step_starts_from_the_settled_value(self):
        self.assertEqual(charge.guess([], [], 10, 0.564), 0.564)

    def test_second_step_starts_from_the_first_balance(self):
        self.assertEqual(charge.guess([0.563], [10], 8.41, 0.564), 0.563)

    def test_later_steps_follow_a_line(self):
        self.assertAlmostEqual(charge.guess([0.56, 0.53], [10, 8], 7, 0.564), 0.515)


class Limits(unittest.TestCase):
    def test_specification_rows(self):
        self.assertEqual(charge.lock_limits(), (0.0, 25.0))

    def test_missing_or_garbled_specification_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(charge.ChargeError, "cannot read"):
                charge.lock_limits(Path(folder) / "limits.toml")
            path = Path(folder) / "limits.toml"
            path.write_text('[[spec]]\nname = "lock_2ghz"\nmax = 0\n')
            with self.assertRaisesRegex(charge.ChargeError, "no readable"):
                charge.lock_limits(path)
            path.write_text("[[spec]\n")
            with self.assertRaisesRegex(charge.ChargeError, "no readable"):
                charge.lock_limits(path)


class JudgeStep(unittest.TestCase):
    def test_locked_counts(self):
        self.assertEqual(charge.judge_step(counters.Count(64, 64, (220 * PS, 220.1 * PS)), LIMITS), "")

    def test_spread_just_past_the_row(self):
        for spread_ps, failed in ((24.99, False), (25.01, True)):
            result = counters.Count(64, 64, (220 * PS, (220 + spread_ps) * PS))
            with self.subTest(spread=spread_ps):
                self.assertEqual(bool(charge.judge_step(result, LIMITS)), failed)

    def test_one_edge_missing_or_extra(self):
        for edges in (63, 65):
            with self.subTest(edges=edges):
                self.assertIn(f"64 pulses and {edges} edges",
                              charge.judge_step(counters.Count(64, edges, (220 * PS,) * 10), LIMITS))


class SettledFree(unittest.TestCase):
    """Warm.settled_free on synthetic free runs: a drifting run is run again from the end it points to."""

    found = warm.Balance(0.56, 14e-6, 0.12 * PS / 1e-3, 1.2e-12)

    def runs(self, traces):
        runs = warm.Warm(mock.Mock(vdd=1.2, code=13, corner="tt"), "test")
        presets = []

        def free(name, title, charge_fc, preset, stop_s, *options):
            presets.append(preset)
            return traces(preset, len(presets))

        runs.free = free
        result = runs.settled_free("step", "test", 10, self.found, charge.stop_s(1), charge.count_start(1),
                                   charge.WINDOW_PERIODS, offset=0.001)
        return presets, result

    @staticmethod
    def drifting(rates, skip=None):
        def trace(preset, call):
            found = free_trace(skip=skip)
            found["v(xdut.vauto)"] = preset + rates[call - 1] * found["time"]
            return found
        return trace

    def test_settled_run_is_not_repeated(self):
        presets, (_, _, result, settle, _) = self.runs(self.drifting([1e3]))
        self.assertEqual(presets, [0.561])
        self.assertEqual(result.count_difference, 0)
        self.assertLess(abs(settle.delay_left_s), warm.SETTLE_LIMIT_S)

    def test_drifting_run_is_run_again_from_its_end(self):
        # 1e5 V/s over tau = 1.2e-12 / 14e-6 s leaves 8.6 mV, about 1 ps of delay
        presets, (_, _, _, settle, last) = self.runs(self.drifting([1e5, 0.0]))
        self.assertEqual(len(presets), 2)
        tau = 1.2e-12 / 14e-6
        middle = charge.count_start(1) + charge.WINDOW_PERIODS * PERIOD / 2
        release = warm.PRESET_PERIODS * PERIOD
        left = 1e5 * middle + 1e5 * tau - 1e5 * middle
        self.assertAlmostEqual(presets[1], 0.561 + left / math.exp(-(middle - release) / tau), delta=3e-4)
        self.assertAlmostEqual(settle.delay_left_s, 0.0, delta=1e-18)
        self.assertEqual(last, presets[-1])

    def test_at_most_three_runs(self):
        presets, (_, _, _, settle, _) = self.runs(self.drifting([1e5, 1e5, 1e5, 0.0]))
        self.assertEqual(len(presets), warm.FREE_ATTEMPTS)
        self.assertGreater(abs(settle.delay_left_s), warm.SETTLE_LIMIT_S)

    def test_unlocked_run_is_not_repeated(self):
        skip = int(charge.count_start(1) / PERIOD) + 10
        presets, (_, _, result, _, _) = self.runs(self.drifting([1e5, 0.0], skip=skip))
        self.assertEqual(len(presets), 1)
        self.assertEqual(result.count_difference, 1)


class FakeWarm:
    """Balances, counts and settling given by charge; a missing balance raises as a real one would."""

    def __init__(self, balances, outcomes):
        self.balances, self.outcomes = balances, outcomes
        self.runs = 0
        self.offsets = []

    def __call__(self, bench, writer, stretch=1):
        return self

    def balance(self, name, charge_fc, guess):
        self.runs += 2
        if charge_fc not in self.balances:
            raise warm.WarmError("the held runs do not bracket a balance")
        return warm.Balance(self.balances[charge_fc], 14e-6, 0.12 * PS / 1e-3, 1.2e-12, (None, None))

    def settled_free(self, name, title, charge_fc, found, stop_s, start_s, periods, offset=0.0, **options):
        self.runs += 1
        self.offsets.append(offset)
        if self.outcomes[charge_fc] is None:
            raise counters.MeasureError("every window tried has a pulse or an edge within 25 ps of an end")
        edges, left_ps = self.outcomes[charge_fc]
        result = counters.Count(64, edges, tuple([230 * PS] * 64))
        settle = warm.Settle(0.56, 0.0, left_ps * 1e-3 / 0.12, left_ps * PS)
        return None, None, result, settle, found.vauto + offset


class Runs(unittest.TestCase):
    bench = mock.Mock(vdd=1.2, code=13, corner="tt")

    def ladder(self, balances, outcomes, floor=2.5, report=lambda line: None):
        self.fake = FakeWarm(balances, outcomes)
        with mock.patch.object(charge.warm, "Warm", self.fake):
            steps, _ = charge.run_ladder(self.bench, 0.564, floor, limits=LIMITS, report=report)
        return steps

    def test_next_step_starts_from_the_offset_of_the_last_settled_point(self):
        # the first step settles 1 mV above its window's mean of 0.56 V, which lies 10 mV above its held balance
        self.ladder({10.0: 0.55, 8.41: 0.53}, {10.0: (64, 0.12), 8.41: (63, 0.0)})
        self.assertEqual(len(self.fake.offsets), 2)
        self.assertEqual(self.fake.offsets[0], 0.0)
        self.assertAlmostEqual(self.fake.offsets[1], 0.011, delta=1e-9)

    def test_progress_line_gives_the_delay_in_picoseconds(self):
        lines = []
        self.ladder({10.0: 0.56}, {10.0: (64, 0.01)}, floor=10.0, report=lines.append)
        self.assertEqual(len(lines), 1)
        self.assertIn("delay 230.00 ps, spread 0.00 ps", lines[0])
        self.assertIn("+0.010 ps still to settle", lines[0])

    def test_stops_at_the_first_unlocked_step(self):
        outcomes = {10.0: (64, 0.01), 8.41: (64, 0.02), 7.07: (63, 0.0), 5.95: (64, 0.0)}
        steps = self.ladder({10.0: 0.56, 8.41: 0.54, 7.07: 0.52, 5.95: 0.5}, outcomes)
        self.assertEqual([item.charge_fc for item in steps], [10.0, 8.41, 7.07])
        self.assertEqual(charge.least_charge(steps), 8.41)

    def test_lower_step_without_a_balance_ends_the_ladder(self):
        steps = self.ladder({10.0: 0.56}, {10.0: (64, 0.01)})
        self.assertEqual([item.locked for item in steps], [True, False])
        self.assertIn("no balance", steps[-1].reason)

    def test_first_step_without_a_balance_fails(self):
        with self.assertRaisesRegex(charge.ChargeError, "10 fC"):
            self.ladder({}, {})

    def test_first_step_settling_just_past_its_bound_fails(self):
        self.ladder({10.0: 0.56}, {10.0: (64, 0.5), 8.41: (63, 0.0)})
        with self.assertRaisesRegex(charge.ChargeError, "still to settle"):
            self.ladder({10.0: 0.56}, {10.0: (64, 0.51)})
        with self.assertRaisesRegex(charge.ChargeError, "still to settle"):
            self.ladder({10.0: 0.56}, {10.0: (64, -0.51)})

    def test_lower_step_that_does_not_settle_ends_the_ladder(self):
        steps = self.ladder({10.0: 0.56, 8.41: 0.53, 7.07: 0.5},
                            {10.0: (64, 0.1), 8.41: (64, 0.51), 7.07: (64, 0.0)})
        self.assertEqual([item.locked for item in steps], [True, False])
        self.assertIn("not settled", steps[-1].reason)
        self.assertEqual(charge.least_charge(steps), 10.0)

    def test_lower_step_that_cannot_be_counted_ends_the_ladder(self):
        steps = self.ladder({10.0: 0.56, 8.41: 0.53}, {10.0: (64, 0.1), 8.41: None})
        self.assertEqual([item.locked for item in steps], [True, False])
        self.assertIn("cannot be counted", steps[-1].reason)
        with self.assertRaisesRegex(charge.ChargeError, "10 fC: every window"):
            self.ladder({10.0: 0.56}, {10.0: None})

    def test_every_step_to_the_floor(self):
        balances = {value: 0.56 - 0.01 * index for index, value in enumerate(pulses.LADDER_FC)}
        outcomes = {value: (64, 0.01) for value in pulses.LADDER_FC}
        steps = self.ladder(balances, outcomes, floor=5.0)
        self.assertEqual(charge.least_charge(steps), 5.0)
        self.assertEqual(len(steps), 5)


class Command(unittest.TestCase):
    def run_main(self, steps, error=None):
        out, err = StringIO(), StringIO()
        bench = mock.Mock(vdd=1.2, code=13, corner="tt")
        ladder = mock.Mock(side_effect=error) if error else mock.Mock(return_value=(steps, 7))
        with mock.patch.object(charge.lock, "from_signoff", return_value=(bench, 0.0)), \
                mock.patch.object(charge.warm, "settled_vauto", return_value=0.564), \
                mock.patch.object(charge, "run_ladder", ladder), redirect_stdout(out), redirect_stderr(err):
            status = charge.main([], environment={})
        return status, out.getvalue(), err.getvalue()

    def test_figure_and_delays_printed(self):
        status, out, _ = self.run_main([step(10), step(8.41), step(7.07, False)])
        self.assertEqual(status, 0)
        self.assertIn("min_lock_charge_fc = 8.41\n", out)
        self.assertIn("delay_ps_at_8p41_fc = 230\n", out)
        self.assertIn("dac_code = 13\n", out)

    def test_nothing_printed_when_10_fc_fails(self):
        status, out, _ = self.run_main([step(10, False)])
        self.assertEqual(status, 0)
        self.assertNotIn("min_lock_charge_fc", out)

    def test_failed_run_exits_nonzero(self):
        status, out, err = self.run_main([], charge.ChargeError("10 fC: no balance"))
        self.assertEqual(status, 1)
        self.assertNotIn("min_lock_charge_fc", out)
        self.assertIn("no balance", err)

    def test_stretch_below_one_fails(self):
        with redirect_stderr(StringIO()):
            self.assertEqual(charge.main(["--stretch", "0"], environment={}), 1)


class Settled(unittest.TestCase):
    def codes_file(self, folder, settled):
        entry = {"code": 13, "vauto": 0.49, "run": "search"}
        if settled is not None:
            entry["settled"] = settled
        path = Path(folder) / "codes.json"
        path.write_text(json.dumps({"corners": {"tt": entry}}))
        return path

    def test_settled_vauto(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.codes_file(folder, {"vauto": 0.564, "delay_ps": 229.3, "run": "long run"})
            self.assertEqual(warm.settled_vauto("tt", path), 0.564)

    def test_missing_or_garbled_settled_point_fails(self):
        good = {"vauto": 0.564, "delay_ps": 229.3, "run": "long run"}
        for garbled in (None, {**good, "vauto": "0.564"}, {**good, "vauto": 0}, {**good, "delay_ps": -1},
                        {**good, "run": ""}, [], {"vauto": 0.564, "run": "long run"}):
            with self.subTest(settled=garbled), tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(warm.WarmError):
                    warm.settled_vauto("tt", self.codes_file(folder, garbled))

    def test_committed_codes_hold_every_settled_point(self):
        self.assertEqual(sorted(codes.settled()), sorted(codes.load()))


if __name__ == "__main__":
    unittest.main()
