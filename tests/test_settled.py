import unittest

import numpy as np

from potlock.benches import settled
from potlock.benches.settled import SettledError

VDD = 1.2
PERIOD_S = 0.5e-9
STEP_S = 10e-12
STOP_S = 120e-9
PEAK_S = 10e-12
RAMP_S = 40e-12
HIGH_S = 150e-12

SETTLED_VAUTO = 0.5
SETTLED_DELAY_S = 200e-12
VAUTO_TAU_S = 15e-9
DELAY_STEP_S = 50e-12
DELAY_TAU_S = 10e-9


def exponential(time):
    return SETTLED_VAUTO * (1 - np.exp(-time / VAUTO_TAU_S)), SETTLED_DELAY_S + DELAY_STEP_S * np.exp(-time / DELAY_TAU_S)


def trace(vauto=None, delay=None, stop_s=STOP_S):
    """A locked cold start on a 10 ps grid, with vauto and the delay of each period given as functions of time.

    Pulses peak 10 ps into every period, and out rises through vdd/2 at the peak plus the delay on a
    40 ps linear ramp, so that the interpolated edge is exact.
    """
    time = np.arange(round(stop_s / STEP_S) + 1) * STEP_S
    vauto, delay = vauto or (lambda moment: exponential(moment)[0]), delay or (lambda moment: exponential(moment)[1])

    phase = np.mod(time, PERIOD_S)
    shape = np.clip(1 - np.abs(phase - PEAK_S) / PEAK_S, 0, 1)

    peaks = np.floor((time - PEAK_S) / PERIOD_S) * PERIOD_S + PEAK_S
    since = time - peaks - delay(peaks)
    out = VDD * np.clip(np.minimum(0.5 + since / RAMP_S, 0.5 - (since - HIGH_S) / RAMP_S), 0, 1)
    out[time < PEAK_S] = 0
    return {"time": time, "v(shape)": shape, "v(out)": out, "v(xdut.vauto)": vauto(time)}


def crossing(values, band):
    """The last sample time outside the band, from a fine grid."""
    time = np.arange(0, STOP_S, 1e-12)
    return float(time[np.flatnonzero(np.abs(values(time)) > band)[-1]])


def settling(found):
    return settled.settling(found, VDD, SETTLED_VAUTO, SETTLED_DELAY_S)


class Settling(unittest.TestCase):
    def test_enters_and_stays(self):
        vauto_s, delay_s = settling(trace())

        true_vauto_s = crossing(lambda time: exponential(time)[0] - SETTLED_VAUTO, 10e-3)
        true_delay_s = crossing(lambda time: exponential(time)[1] - SETTLED_DELAY_S, 1e-12)
        self.assertLessEqual(abs(vauto_s - true_vauto_s), PERIOD_S)
        self.assertLessEqual(abs(delay_s - true_delay_s), PERIOD_S)

    def test_later_entry_counts(self):
        def vauto(time):
            return exponential(time)[0] + 0.02 * np.exp(-((time - 90e-9) / 2e-9) ** 2)

        def delay(time):
            return exponential(time)[1] + 3e-12 * np.exp(-((time - 95e-9) / 2e-9) ** 2)

        vauto_s, delay_s = settling(trace(vauto, delay))

        self.assertGreater(vauto_s, 90e-9)
        self.assertLess(vauto_s, 95e-9)
        self.assertGreater(delay_s, 95e-9)
        self.assertLess(delay_s, 100e-9)

    def test_outside_at_the_end_fails(self):
        def vauto(time):
            return exponential(time)[0] + 10.3e-3 * (time > 110e-9)

        def delay(time):
            return exponential(time)[1] + 1.05e-12 * (time > 110e-9)

        for name, found in (("vauto", trace(vauto=vauto)), ("delay", trace(delay=delay))):
            with self.subTest(name), self.assertRaisesRegex(SettledError, "last period"):
                settling(found)

    def test_never_settling_fails(self):
        with self.assertRaisesRegex(SettledError, "never settles"):
            settled.settling(trace(), VDD, SETTLED_VAUTO + 0.1, SETTLED_DELAY_S)

    def test_unpaired_edge_late_in_the_run(self):
        time = trace()["time"]
        glitch = 100 * PERIOD_S + PEAK_S + 430e-12
        extra = trace()
        extra["v(out)"] = extra["v(out)"] + VDD * np.clip(1 - np.abs(time - glitch) / 20e-12, 0, 1)
        missing = trace()
        missing["v(out)"][(time > 100 * PERIOD_S) & (time < 101 * PERIOD_S)] = 0

        for name, found in (("extra edge", extra), ("missing edge", missing)):
            with self.subTest(name):
                vauto_s, delay_s = settling(found)
                self.assertAlmostEqual(delay_s, 101 * PERIOD_S + PEAK_S, delta=1e-15)
                self.assertLess(vauto_s, 80e-9)

    def test_last_period_without_an_edge_fails(self):
        found = trace()
        found["v(out)"][found["time"] > 238 * PERIOD_S] = 0
        with self.assertRaises(SettledError) as caught:
            settling(found)
        self.assertEqual(str(caught.exception), "the last period, from 119.01 ns, does not have exactly one edge, so "
                         "its pulse-to-edge delay is not settled and the run ends before it settles")

    def test_missing_vector_fails(self):
        found = trace()
        del found["v(xdut.vauto)"]
        with self.assertRaisesRegex(SettledError, r"no v\(xdut\.vauto\)"):
            settling(found)


if __name__ == "__main__":
    unittest.main()
