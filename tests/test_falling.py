import unittest

from potlock import design, devices, model, wiring

TABLE = devices.load()
VIEW = design.load()


class Saturated(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tt = model.Receiver(VIEW, TABLE, "tt", wiring=wiring.load())
        cls.i_dac = cls.tt.i_dac(0.57, 13)

    def test_straight_line_down_to_vm(self):
        top = self.tt.vm + 0.6
        cross, slope, level, tail_level = self.tt.falling(top, 0.08, self.i_dac)
        self.assertAlmostEqual(level(cross / 2), (top + self.tt.vm) / 2, delta=1e-9)
        self.assertAlmostEqual(level(cross), self.tt.vm, delta=1e-9)
        self.assertAlmostEqual(slope * cross, self.tt.vm - top, delta=1e-9)

    def test_current_by_hand(self):
        # 0.6 V over 17 fF in the crossing time is the device's current in saturation, about 100 uA at tt
        top = self.tt.vm + 0.6
        cross, slope, _, _ = self.tt.falling(top, 0.08, self.i_dac)
        current = -slope * self.tt.c_in
        self.assertAlmostEqual(current, 0.6 * self.tt.c_in / cross, delta=1e-12)
        self.assertTrue(70e-6 < current < 150e-6, current)

    def test_tail_takes_what_the_units_do_not(self):
        top = self.tt.vm + 0.6
        cross, slope, _, tail_level = self.tt.falling(top, 0.08, self.i_dac)
        current = -slope * self.tt.c_in
        self.assertAlmostEqual(tail_level(cross), 0.08 + (current - self.i_dac) * cross / self.tt.c_tail, delta=1e-9)

    def test_higher_top_falls_longer(self):
        lower = self.tt.falling(self.tt.vm + 0.4, 0.08, self.i_dac)[0]
        higher = self.tt.falling(self.tt.vm + 0.6, 0.08, self.i_dac)[0]
        self.assertGreater(higher, lower)

    def test_tail_at_the_cutoff_shares_its_charge(self):
        tail = self.tt.reset_gate - self.tt.reset_threshold
        top = self.tt.vm + 0.6
        self.assertEqual(self.tt.falling(top, tail, self.i_dac)[:2], self.tt.shared(top, tail, self.i_dac)[:2])

    def test_smaller_tail_rises_further_and_slows_the_fall(self):
        small = model.Receiver(VIEW, TABLE, "tt")
        top = small.vm + 0.6
        self.assertGreater(small.falling(top, 0.08, self.i_dac)[0], self.tt.falling(top, 0.08, self.i_dac)[0])

    def test_saturated_current_is_the_table_on_its_grid(self):
        found = self.tt.saturated(0.9, 0.5)
        table = float(self.tt.current("front_end", "reset", 0.9, 0.5))
        self.assertAlmostEqual(found, table, delta=table * 1e-9)

    def test_top_below_vm_shares_its_charge(self):
        top = self.tt.vm - 0.05
        self.assertEqual(self.tt.falling(top, 0.08, self.i_dac)[:2], self.tt.shared(top, 0.08, self.i_dac)[:2])


class Lead(unittest.TestCase):
    def test_ring_that_leads_the_pulse_locks_with_in_above_vm(self):
        # at ff 1.26 V code 7 on the extracted wiring the ring reaches Vm just before the pulse lands
        receiver = model.Receiver(VIEW, TABLE, "ff_1v26", wiring=wiring.load())
        state = receiver.lock(7)
        self.assertLess(state["margin_in"], 0)
        self.assertLess(state["rise_cross"], 0)
        self.assertGreater(state["reset_rise"], 0)

    def test_pulse_below_vm_crosses_after_it_lands(self):
        receiver = model.Receiver(VIEW, TABLE, "tt", wiring=wiring.load())
        state = receiver.lock(13)
        self.assertGreater(state["margin_in"], 0)
        self.assertGreater(state["rise_cross"], 0)


if __name__ == "__main__":
    unittest.main()
