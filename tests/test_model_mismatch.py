import unittest

from potlock import design, devices, model, wiring

TABLE = devices.load()
VIEW = design.load()
CODE = VIEW.predicted["tt"]["code"]


class Mismatch(unittest.TestCase):
    def test_unknown_role_fails(self):
        with self.assertRaises(model.ModelError) as caught:
            model.Receiver(VIEW, TABLE, "tt", mismatch={("inv9", "n"): (0.01, 1.0)})
        self.assertIn("inv9", str(caught.exception))

    def test_zero_shift_changes_nothing(self):
        plain = model.Receiver(VIEW, TABLE, "tt", {}).lock(CODE)
        shifted = model.Receiver(VIEW, TABLE, "tt", mismatch={("inv1", "n"): (0.0, 1.0),
                                                             ("bias", "ndiode"): (0.0, 1.0)}).lock(CODE)
        self.assertEqual(plain["reset_rise"], shifted["reset_rise"])
        self.assertEqual(plain["vauto"], shifted["vauto"])

    def test_inv1_threshold_moves_the_trip_point_and_inv2_does_not(self):
        plain = model.Receiver(VIEW, TABLE, "tt", {})
        first = model.Receiver(VIEW, TABLE, "tt", mismatch={("inv1", "n"): (0.01, 1.0)})
        second = model.Receiver(VIEW, TABLE, "tt", mismatch={("inv2", "n"): (0.01, 1.0)})
        self.assertGreater(first.vm, plain.vm)
        self.assertEqual(second.vm, plain.vm)
        self.assertNotEqual(second.delay_step_table.tobytes(), plain.delay_step_table.tobytes())

    def test_reference_threshold_lifts_nbias_and_the_dac(self):
        # the diode carries the load's current, so a higher threshold raises nbias by about as much, and
        # every unit mirrors it with more current
        plain = model.Receiver(VIEW, TABLE, "tt", {})
        shifted = model.Receiver(VIEW, TABLE, "tt", mismatch={("bias", "ndiode"): (0.013, 1.0)})
        self.assertAlmostEqual(shifted.v_nbias - plain.v_nbias, 0.013, delta=0.003)
        self.assertGreater(shifted.i_dac(0.6, CODE), plain.i_dac(0.6, CODE))

    def test_unit_factor_scales_the_dac_current(self):
        # with the switch in triode a 2 % stronger unit source gives a little under 2 % more current
        plain = model.Receiver(VIEW, TABLE, "tt", {})
        stronger = model.Receiver(VIEW, TABLE, "tt", mismatch={("dac_unit", "source"): (0.0, 1.02)})
        ratio = stronger.i_dac(0.6, CODE) / plain.i_dac(0.6, CODE)
        self.assertGreater(ratio, 1.0)
        self.assertLess(ratio, 1.021)

    def test_mismatched_receiver_keeps_its_own_cache(self):
        shared = {}
        model.Receiver(VIEW, TABLE, "tt", shared, mismatch={("bias", "load"): (0.001, 1.0)})
        self.assertEqual(shared, {})


class DarkCycle(unittest.TestCase):
    def test_period_is_the_dark_period(self):
        receiver = model.Receiver(VIEW, TABLE, "tt")
        period, high = receiver.dark_cycle(0.6, CODE)
        self.assertEqual(period, receiver.dark_period(0.6, CODE))
        self.assertTrue(0 < high < period)


class Settling(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tt = model.Receiver(VIEW, TABLE, "tt", wiring=wiring.load())

    def test_settling_at_the_committed_code(self):
        # on the extracted wiring at tt code 13 the loop settles slower than the pump's ramp alone
        state = self.tt.lock(13)
        settle = self.tt.settling(13)
        self.assertGreater(settle, self.tt.ramp_time(state["vauto"]))
        self.assertLess(settle, 1e-6)

    def test_wider_band_settles_sooner(self):
        self.assertLess(self.tt.settling(13, band=0.02), self.tt.settling(13, band=0.01))

    def test_net_current_charges_below_the_lock_and_discharges_above(self):
        locked = self.tt.lock(13)["vauto"]
        self.assertGreater(self.tt.pump_net(locked - 0.02, 13), 0)
        self.assertLess(self.tt.pump_net(locked + 0.02, 13), 0)

    def test_pulses_lift_the_unlocked_duty_above_the_dark_ring(self):
        period, high = self.tt.dark_cycle(0.45, 13)
        self.assertGreater(self.tt.unlocked_duty(0.45, 13), high / period)
        self.assertGreater(self.tt.unlocked_duty(0.45, 13, charge=20e-15), self.tt.unlocked_duty(0.45, 13))

    def test_no_lock_gives_none(self):
        receiver = model.Receiver(VIEW, TABLE, "ss_1v14", wiring=wiring.load())
        self.assertIsNone(receiver.settling(63))

    def test_stall_below_the_lock_fails(self):
        receiver = model.Receiver(VIEW, TABLE, "ff_1v26", wiring=wiring.load())
        with self.assertRaises(model.ModelError) as caught:
            receiver.settling(7)
        self.assertIn("stalls", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
