import math
import unittest

import sympy as sp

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
        self.assertGreater(state["margin_in"], 0.06)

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
