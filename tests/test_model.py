import math
import re
import tomllib
import unittest
from pathlib import Path

import numpy as np
import scipy
import sympy as sp
from scipy.optimize import brentq

from potlock import accuracy, design, devices, model

TABLE = devices.load()
VIEW = design.load()


def receiver(corner):
    return model.Receiver(VIEW, TABLE, corner)


class HandChecks(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tt = receiver("tt")
        cls.state = cls.tt.lock(VIEW.predicted["tt"]["code"])

    def test_swing_of_ten_femtocoulombs(self):
        # At tt: 10 fF photodiode, INV1's gates 0.5 um x 1.66 fF/um and 0.7 um x 1.36 fF/um, their Miller overlap
        # 2 (0.5 x 0.63 + 0.7 x 0.48) fF, the 2 um precharge drain at 0.74 fF/um, the 1 um reset drain at
        # 0.91 fF/um and 0.5 fF of wire make 16.0 fF, so 10 fC swings `in` by 0.625 V.
        swing = float(model.FUNCTIONS["swing"](10e-15, self.tt.c_in))
        self.assertAlmostEqual(swing, 0.625, delta=0.03)

    def test_lit_slope(self):
        # the pulse's charge rises as Q (t / 10 ps)^2 / 2, so it closes the margin at t = 10 ps sqrt(2 m C / Q)
        state, c = self.state, self.tt.c_in
        gap = state["margin_in"] * c
        crossing = model.PULSE_HALF_S * math.sqrt(2 * gap / model.CHARGE_C)
        photo = model.CHARGE_C / model.PULSE_HALF_S ** 2 * crossing
        hand = (state["i_pre"] + photo) / c
        self.assertGreater(state["slope_lit"], 0)
        self.assertAlmostEqual(state["slope_lit"] / hand, 1.0, delta=0.10)

    def test_first_margin(self):
        # from the low point the precharge lifts `in` until the pulse arrives
        state, c = self.state, self.tt.c_in
        start = state["low"] + state["i_recharge"] * (model.PERIOD_S - state["released"]) / c
        self.assertAlmostEqual(self.tt.vm - start, state["margin_in"], delta=0.005)
        self.assertGreater(state["margin_in"], 0.0)

    def test_jitter_is_kt_over_c_on_the_slope(self):
        noise = math.sqrt(1.380649e-23 * 300.15 / self.tt.c_in)
        self.assertAlmostEqual(self.tt.jitter(self.state), noise / self.state["slope_lit"], delta=1e-16)

    def test_ripple(self):
        charging = self.tt.pump(self.state["vauto"])[0]
        high = self.state["reset_fall"] - self.state["reset_rise"]
        self.assertAlmostEqual(self.tt.ripple(self.state), float(charging) * high / self.tt.c_vauto,
                               delta=0.02 * self.tt.ripple(self.state))


class Equations(unittest.TestCase):
    def test_slope_is_signed(self):
        rise = model.EQUATIONS["slope_rise"]
        self.assertEqual(sp.simplify(rise.subs({model.photo: 0}) - model.i_pre / model.c), 0)
        self.assertEqual(sp.diff(rise, model.photo), 1 / model.c)

    def test_fall_level_starts_at_top_and_ends_at_the_shared_level(self):
        values = {model.v_top: 1.0, model.v_tail: 0.0, model.i_dac: 0.0, model.conductance: 1e-3,
                  model.c: 16e-15, model.c_tail: 10e-15}
        level = model.EQUATIONS["fall_level"].subs(values)
        self.assertAlmostEqual(float(level.subs(model.elapsed, 0)), 1.0)
        self.assertAlmostEqual(float(level.subs(model.elapsed, 1e-9)), 16 / 26, places=6)

    def test_dark_period_rises_with_the_delays(self):
        period = model.FUNCTIONS["dark_period"]
        self.assertLess(period(100e-12, 10e-12, 100e-12, 0.3, 40e-6, 17e-15, 0.6),
                        period(120e-12, 10e-12, 100e-12, 0.3, 40e-6, 17e-15, 0.6))


class Receiver(unittest.TestCase):
    def test_missing_corner(self):
        with self.assertRaises(model.ModelError):
            model.Receiver(VIEW, TABLE, "nokit_corner")

    def test_code_zero_is_not_a_code(self):
        with self.assertRaises(model.ModelError):
            receiver("tt").units(0)

    def test_trip_point_near_half_the_supply(self):
        self.assertAlmostEqual(receiver("tt").vm, 0.6, delta=0.03)

    def test_delay_falls_with_slope(self):
        tt = receiver("tt")
        self.assertGreater(tt.delay(1e9), tt.delay(4e9))
        self.assertGreater(tt.delay(-1e9), tt.delay(-4e9))


class FastPaths(unittest.TestCase):
    """The model's scalar and shared paths against the numpy and scipy forms they stand in for, bit for bit."""

    def test_pulse_at_one_moment(self):
        half = model.PULSE_HALF_S
        for t in (-1e-12, 0.0, 3e-12, half, half + 1e-15, 17e-12, 2 * half, 2 * half + 1e-15, 400e-12):
            for charge in (10e-15, 2.5e-15):
                self.assertEqual(model.pulse_charge_at(t, charge), float(model.pulse_charge(t, charge)), t)
                self.assertEqual(model.pulse_current_at(t, charge), float(model.pulse_current(t, charge)), t)

    def test_spaced_starts(self):
        for start, stop in ((0.5999, 0.1234), (0.1234, 0.5999), (0.3, 0.3), (1.0, 0.0)):
            self.assertEqual(model.spaced(start, stop, 25), np.linspace(start, stop, 25).tolist())

    def test_interpolate_below_on_between_and_above_the_points(self):
        points, values = [0.1, 0.4, 0.45, 1.2], [3.0, -1.0, 2.5, 2.5]
        for x in (0.0, 0.1, 0.2, 0.4, 0.43, 0.45, 0.9, 1.2, 1.3):
            self.assertEqual(model.interpolate(x, points, values), float(np.interp(x, points, values)), x)
        self.assertTrue(math.isnan(model.interpolate(math.nan, points, values)))

    def test_root_against_brentq(self):
        for function, low, high, xtol in ((lambda t: math.tanh(3 * (t - 0.7)) + 0.01 * t, -4.0, 5.0, 1e-12),
                                          (lambda t: 4e-5 * t + model.pulse_charge_at(t, 5e-15) - 3e-15,
                                           0.0, model.PERIOD_S, 1e-16)):
            self.assertEqual(model.root(function, low, high, xtol), brentq(function, low, high, xtol=xtol))

    def test_root_against_brentq_over_drawn_functions(self):
        # Cubics, exponentials, a kink and a flat top, each on a bracket drawn with a fixed seed; every
        # root must match brentq's bit for bit, whichever end comes first.
        generator = np.random.default_rng(20)
        shapes = (lambda a, b: lambda t: (t - a) * ((t - b) ** 2 + 0.1),
                  lambda a, b: lambda t: math.exp(b * t) - math.exp(b * a),
                  lambda a, b: lambda t: max(t - a, 0.0) * 1e3 - abs(b) * 1e-3,
                  lambda a, b: lambda t: math.tanh(50 * (t - a)) * abs(b) + 1e-9 * t)
        compared = 0
        for shape in shapes:
            for _ in range(40):
                a, b = generator.uniform(-1, 1, 2)
                low, high = a - generator.uniform(0.01, 3), a + generator.uniform(0.01, 3)
                function = shape(a, b)
                if (function(low) < 0) == (function(high) < 0):
                    continue
                for xtol in (1e-16, 1e-12, 1e-7, 1e-3):
                    for ends in ((low, high), (high, low)):
                        self.assertEqual(model.root(function, *ends, xtol), brentq(function, *ends, xtol=xtol),
                                         (shape, a, b, ends, xtol))
                        compared += 1
        self.assertGreater(compared, 800)

    def test_installed_scipy_lies_inside_the_tested_releases(self):
        # root calls scipy's private C loop, so a scipy installed past pip's check must still be one we ran
        project = tomllib.loads((Path(__file__).resolve().parent.parent / "pyproject.toml").read_text())
        bound = next(item for item in project["project"]["dependencies"] if item.startswith("scipy"))
        self.assertEqual(bound, "scipy>=1.11.1,<1.18")
        release = tuple(int(part) for part in re.match(r"(\d+)\.(\d+)\.(\d+)", scipy.__version__).groups())
        self.assertGreaterEqual(release, (1, 11, 1))
        self.assertLess(release, (1, 18, 0))

    def test_root_at_an_end(self):
        self.assertEqual(model.root(lambda t: t - 0.25, 0.25, 1.0, 1e-12), 0.25)
        self.assertEqual(model.root(lambda t: t - 0.25, -1.0, 0.25, 1e-12), 0.25)

    def test_root_without_a_sign_change_fails(self):
        with self.assertRaisesRegex(ValueError, "different signs"):
            model.root(lambda t: t * t + 1.0, -1.0, 1.0, 1e-12)

    def test_fall_level_split_over_time(self):
        lambdified = model.SCALAR["fall_level"]
        for top, tail, t, i_dac in ((1.3, 0.02, 0.0, 4e-5), (1.1, 0.15, 3e-11, 9e-6), (0.7, 0.02, 2e-10, 1e-4)):
            arguments = (top, tail, i_dac, 4e-4, 16e-15, 8e-15)
            self.assertEqual(model.FALL_LEVEL_OVER_TIME(*arguments)(t), lambdified(top, tail, t, *arguments[2:]))
            self.assertEqual(lambdified(top, tail, t, *arguments[2:]),
                             float(model.FUNCTIONS["fall_level"](top, tail, t, *arguments[2:])))

    def test_stacked_look_up_in_both_orders(self):
        devices = model.Devices(TABLE, "ss_1v14")
        n, p = ("n", 0.5, 0.13), ("p", 0.7, 0.13)
        vgs, vds = np.array([0.0, 0.33, 0.6, 1.3, 1.5]), np.array([1.2, 0.02, 0.61, 0.0, -0.1])
        for first, second in ((n, p), (p, n)):
            corners, widths, offsets = devices.stack([first, second], len(vgs))
            both = devices.lookup(corners, widths, np.concatenate([vgs, vgs[::-1]]),
                                  np.concatenate([vds, vds[::-1]]), offsets)
            self.assertTrue(np.array_equal(both[:5], devices.current(*first, vgs, vds)))
            self.assertTrue(np.array_equal(both[5:], devices.current(*second, vgs[::-1], vds[::-1])))

    def test_falling_edge_from_a_nan_top_fails_clearly(self):
        with self.assertRaisesRegex(model.ModelError, "tt: v\\(in\\) is NaN"):
            receiver("tt").falling(math.nan, model.FLOOR_V, 4e-5)

    def test_locks_are_kept_and_handed_out_as_copies(self):
        tt = receiver("tt")
        code = VIEW.predicted["tt"]["code"]
        first = tt.lock(code)
        first["vauto"] = -1.0
        second = tt.lock(code)
        self.assertNotEqual(second["vauto"], -1.0)
        self.assertEqual(second, tt.lock(code))
        with self.assertRaises(model.ModelError):
            tt.lock(True)

    def test_receivers_sharing_a_cache_match_receivers_alone(self):
        # the second precharge width steps INV2 alone along INV1's path from the first
        shared = {}
        for width in (2.0, 3.0):
            data = design.read()
            for name in ("switch", "source"):
                data["cells"]["precharge"][name]["w"] = width
            view = design.Design(data)
            together = model.Receiver(view, TABLE, "ff_1v26", shared)
            alone = model.Receiver(view, TABLE, "ff_1v26")
            for table in ("delay_rise_table", "delay_fall_table", "lag_rise_table", "lag_fall_table",
                          "delay_step_table", "lag_step_table", "precharge_grid", "recharge_grid", "discharge_grid"):
                self.assertTrue(np.array_equal(getattr(together, table), getattr(alone, table)), (width, table))


class Judge(unittest.TestCase):
    def rows(self, predicted):
        return [("accuracy", "tt", "frequency", predicted, 1.0)]

    def test_miss_just_past_the_limit_fails(self):
        found, unlisted, _ = accuracy.judge(self.rows(1.21), set())
        self.assertEqual(unlisted, [("accuracy", "tt", "frequency")])
        found, unlisted, _ = accuracy.judge(self.rows(0.79), set())
        self.assertEqual(unlisted, [("accuracy", "tt", "frequency")])

    def test_miss_just_inside_passes(self):
        for value in (1.19, 0.81):
            found, unlisted, stale = accuracy.judge(self.rows(value), set())
            self.assertEqual((found, unlisted, stale), (set(), [], []))

    def test_listed_miss_passes_and_stale_entry_fails(self):
        listed = {("accuracy", "tt", "frequency")}
        _, unlisted, stale = accuracy.judge(self.rows(1.21), listed)
        self.assertEqual((unlisted, stale), ([], []))
        _, unlisted, stale = accuracy.judge(self.rows(1.0), listed)
        self.assertEqual(stale, [("accuracy", "tt", "frequency")])

    def test_sign_swap_is_a_miss(self):
        _, unlisted, _ = accuracy.judge(self.rows(-1.0), set())
        self.assertEqual(len(unlisted), 1)

    def test_zero_from_ngspice_cannot_be_judged(self):
        with self.assertRaises(accuracy.AccuracyError):
            accuracy.judge([("accuracy", "tt", "frequency", 1.0, 0.0)], set())

    def test_other_checks_entries_are_left_alone(self):
        listed = {("pump_ratio", "tt", "ratio")}
        _, unlisted, stale = accuracy.judge(self.rows(1.0), listed)
        self.assertEqual((unlisted, stale), ([], []))


class Decks(unittest.TestCase):
    def test_no_deck_sets_a_seed(self):
        corner = {"section": "mos_tt", "vdd": 1.2, "temp": 27.0}
        for deck in (accuracy.dark_deck(corner, 19, 0.6), accuracy.lit_deck(corner, 19, 0.6),
                     accuracy.cold_deck(corner, 19)):
            self.assertNotIn("seed", deck.lower())
            self.assertIn("num_threads=1", deck)
