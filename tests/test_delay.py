import json
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO
from pathlib import Path
from unittest import mock

import numpy as np

from potlock import model
from potlock.benches import counters, delay, warm

PS = 1e-12
PERIOD = model.PERIOD_S


def balance(vauto=0.55):
    return warm.Balance(vauto, 14e-6, 0.12 * PS / 1e-3, 1.2e-12, (None, None))


def free_trace(in_at_start=0.56, delay_s=225 * PS):
    """Pulses at every period's start, out rising delay_s after each peak and in flat at in_at_start."""
    stop = delay.stop_s(1)
    time = np.arange(0, stop + 2.5 * PS, 5 * PS)
    index = np.floor(time / PERIOD).astype(int)
    phase = time - index * PERIOD
    shape = np.clip(1 - np.abs(phase - 10 * PS) / (10 * PS), 0, None)
    rise = 10 * PS + delay_s
    out = 1.2 * np.clip(np.minimum(phase - rise, rise + PERIOD / 2 - phase) / (20 * PS) + 0.5, 0, 1)
    return {"time": time, "v(shape)": shape, "v(out)": out, "v(in)": np.full(time.size, in_at_start),
            "v(xdut.vauto)": np.full(time.size, 0.55)}


class FakeWarm:
    """A balance and one free run with the given counts and settling, as Warm would give them."""

    def __init__(self, edges=64, left_ps=0.1, delay_s=225 * PS):
        self.edges, self.left_ps, self.delay_s = edges, left_ps, delay_s
        self.runs = 0
        self.step_s = None

    def __call__(self, bench, writer, stretch=1):
        return self

    def balance(self, name, charge_fc, guess):
        self.runs += 2
        return balance()

    def settled_free(self, name, title, charge_fc, found, stop_s, start_s, periods, offset=0.0, step_s=None, **options):
        self.runs += 1
        self.step_s = step_s
        trace = free_trace(delay_s=self.delay_s)
        peaks = counters.pulse_times(trace["time"], trace["v(shape)"])
        edges = counters.rising_edges(trace["time"], trace["v(out)"], 0.6)
        span = counters.window(peaks, edges, start_s, periods, PERIOD)
        result = counters.Count(64, self.edges, tuple([self.delay_s] * 64))
        settle = warm.Settle(0.551, 0.0, self.left_ps * 1e-3 / 0.12, self.left_ps * PS)
        return trace, span, result, settle, found.vauto


class TripPoint(unittest.TestCase):
    sweep = np.arange(0.2, 1.0001, 0.002)

    def test_crossing_of_a_straight_inverter(self):
        # n1 = 1.2 - 2 (in - 0.4) meets in at 2/3 V, between two sweep points
        output = np.clip(1.2 - 2 * (self.sweep - 0.4), 0, 1.2)
        self.assertAlmostEqual(delay.trip_point(self.sweep, output), 2 / 3, places=9)

    def test_rising_output_is_no_trip_point(self):
        with self.assertRaisesRegex(counters.MeasureError, "0 times"):
            delay.trip_point(self.sweep, self.sweep + 0.1 * np.sin(40 * self.sweep) + 0.2)

    def test_two_crossings_fail(self):
        output = 0.6 + 0.3 * np.cos(20 * self.sweep)
        with self.assertRaisesRegex(counters.MeasureError, "not once"):
            delay.trip_point(self.sweep, output)

    def test_garbled_sweep_fails(self):
        with self.assertRaises(counters.MeasureError):
            delay.trip_point(self.sweep, self.sweep[:-1])
        with self.assertRaises(counters.MeasureError):
            delay.trip_point([0.5], [0.7])

    def test_missing_or_garbled_trace_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / delay.TRIP_TRACE
            with self.assertRaises(counters.MeasureError):
                delay.read_trip(path)
            path.write_text(" v-sweep v(in)\n 0.2 0.2\n 0.3 0.3\n")
            with self.assertRaises(counters.MeasureError):
                delay.read_trip(path)
            path.write_text(" v-sweep v(in) v(xdut.n1)\n 0.2 0.2 1.2\n 0.3 0.3 nan?\n")
            with self.assertRaises(counters.MeasureError):
                delay.read_trip(path)

    def test_trace_as_ngspice_writes_it(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / delay.TRIP_TRACE
            rows = [f" {value:.10e} {value:.10e} {1.2 - 2 * (value - 0.4):.10e}" for value in (0.6, 0.65, 0.7)]
            path.write_text(" v-sweep v(in) v(xdut.n1)\n" + "\n".join(rows) + "\n")
            self.assertAlmostEqual(delay.read_trip(path), 2 / 3, places=9)


class Measures(unittest.TestCase):
    def test_margin_is_the_mean_below_the_trip_point(self):
        trace = free_trace(in_at_start=0.56)
        peaks = counters.pulse_times(trace["time"], trace["v(shape)"])
        span = counters.Window(60 * PERIOD, 124 * PERIOD)
        self.assertAlmostEqual(delay.margin(trace["time"], trace["v(in)"], peaks, span, 0.6), 0.04, places=9)

        # in above Vm gives a negative margin
        self.assertAlmostEqual(delay.margin(trace["time"], trace["v(in)"], peaks, span, 0.5), -0.06, places=9)

    def test_margin_without_pulses_fails(self):
        trace = free_trace()
        with self.assertRaisesRegex(counters.MeasureError, "no pulse"):
            delay.margin(trace["time"], trace["v(in)"], np.array([]), counters.Window(0, 1e-9), 0.6)

    def test_settling_just_past_the_bound_fails_on_both_sides(self):
        locked = counters.Count(64, 64, (225 * PS,) * 64)
        for left_ps, failing in ((0.5, False), (0.51, True), (-0.5, False), (-0.51, True)):
            with self.subTest(left_ps=left_ps):
                settle = warm.Settle(0.55, 0.0, 0.0, left_ps * PS)
                self.assertEqual(bool(delay.judge(locked, settle)), failing)

    def test_unlocked_sample_fails_either_way(self):
        settle = warm.Settle(0.55, 0.0, 0.0, 0.0)
        for edges in (63, 65):
            with self.subTest(edges=edges):
                self.assertIn("not locked", delay.judge(counters.Count(64, edges, (225 * PS,) * 10), settle))

    def test_unlocked_message_gives_both_counts(self):
        settle = warm.Settle(0.55, 0.0, 0.0, 0.0)
        self.assertEqual(delay.judge(counters.Count(64, 63, (225 * PS,) * 10), settle),
                         "not locked: 64 pulses and 63 edges in the window")

    def test_count_window_lies_inside_the_run(self):
        for stretch in (1, 3):
            with self.subTest(stretch=stretch):
                self.assertLess(delay.count_start(stretch) + delay.WINDOW_PERIODS * PERIOD, delay.stop_s(stretch))
                self.assertGreaterEqual(delay.count_start(stretch), warm.window_start(stretch))


class Nominal(unittest.TestCase):
    def codes_file(self, folder, corners):
        path = Path(folder) / "codes.json"
        path.write_text(json.dumps({"corners": corners}))
        return path

    @staticmethod
    def entry(settled):
        entry = {"code": 13, "vauto": 0.49, "run": "search"}
        if settled is not None:
            entry["settled"] = settled
        return entry

    def test_nominal_in_seconds(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.codes_file(folder, {"tt": self.entry({"vauto": 0.564, "delay_ps": 230.04, "run": "long"})})
            self.assertAlmostEqual(delay.nominal("tt", path), 230.04 * PS, delta=1e-18)

    def test_missing_or_garbled_nominal_fails(self):
        good = {"vauto": 0.564, "delay_ps": 230.04, "run": "long"}
        for garbled in (None, {**good, "delay_ps": "230"}, {**good, "delay_ps": 0}, {**good, "delay_ps": 2300},
                        {"vauto": 0.564, "run": "long"}):
            with self.subTest(settled=garbled), tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(warm.WarmError):
                    delay.nominal("tt", self.codes_file(folder, {"tt": self.entry(garbled)}))
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(warm.WarmError):
                delay.nominal("tt", Path(folder) / "codes.json")
            path = self.codes_file(folder, {"ff_1v26": self.entry(good)})
            with self.assertRaisesRegex(warm.WarmError, "tt"):
                delay.nominal("tt", path)


class Run(unittest.TestCase):
    bench = mock.Mock(vdd=1.2, code=13, corner="tt", folder=Path("/nonexistent"), files={})

    def sample(self, fake, nominal_s=230 * PS, step_s=warm.STEP_S):
        with mock.patch.object(delay.warm, "Warm", fake), \
                mock.patch.object(delay.warm, "settled_vauto", return_value=0.564), \
                mock.patch.object(delay.spice, "run", return_value=""), \
                mock.patch.object(delay, "read_trip", return_value=0.6):
            return delay.run(self.bench, nominal_s, step_s=step_s, report=lambda line: None)

    def test_offset_is_the_sample_less_the_nominal(self):
        later = self.sample(FakeWarm(delay_s=231 * PS), nominal_s=230 * PS)
        self.assertAlmostEqual(later.offset_s, 1 * PS, delta=1e-18)
        earlier = self.sample(FakeWarm(delay_s=229 * PS), nominal_s=230 * PS)
        self.assertAlmostEqual(earlier.offset_s, -1 * PS, delta=1e-18)
        self.assertAlmostEqual(later.margin_v, 0.04, places=9)

    def test_sample_that_never_settles_fails(self):
        with self.assertRaisesRegex(delay.DelayError, "not settled"):
            self.sample(FakeWarm(left_ps=0.51))

    def test_unlocked_sample_fails(self):
        with self.assertRaisesRegex(delay.DelayError, "not locked"):
            self.sample(FakeWarm(edges=63))

    def test_step_reaches_the_free_run(self):
        fake = FakeWarm()
        self.sample(fake, step_s=2 * PS)
        self.assertEqual(fake.step_s, 2 * PS)

    def test_trip_deck_holds_the_same_devices(self):
        held = warm.held_deck("header.spice", "cells.spice", 1.2, 13, 10, 0.55, "test")
        trip = delay.trip_deck("header.spice", "cells.spice", 1.2, 13, 0.55)

        # mismatch draws follow the order of the devices, so every MOS and subcircuit line must match
        def devices(text):
            return [line.split()[0] for line in text.splitlines() if line[:1].upper() in ("X", "M")]
        self.assertEqual(devices(held), devices(trip))
        self.assertNotIn("seed", trip)


class Command(unittest.TestCase):
    def run_main(self, sample=None, error=None, argv=()):
        out, err = StringIO(), StringIO()
        bench = mock.Mock(vdd=1.2, code=13, corner="tt")
        runner = mock.Mock(side_effect=error) if error else mock.Mock(return_value=sample)
        with mock.patch.object(delay.lock, "from_signoff", return_value=(bench, 0.0)), \
                mock.patch.object(delay, "nominal", return_value=230 * PS), \
                mock.patch.object(delay, "run", runner), redirect_stdout(out), redirect_stderr(err):
            status = delay.main(list(argv), environment={"SIGNOFF_SEED": "7"})
        return status, out.getvalue(), err.getvalue()

    def test_figures_printed(self):
        sample = delay.Sample(232.5 * PS, 230 * PS, 0.1, 0.55, 0.1 * PS, 0.603, 0.045)
        status, out, _ = self.run_main(sample)
        self.assertEqual(status, 0)
        self.assertIn("pulse_to_edge_ps = 2.5\n", out)
        self.assertIn("delay_ps = 232.5\n", out)
        self.assertIn("trip_margin_mv = 45\n", out)
        self.assertIn("dac_code = 13\n", out)
        self.assertIn("seed 7", out)

    def test_failed_sample_prints_no_figure(self):
        status, out, err = self.run_main(error=delay.DelayError("not settled: 0.61 ps"))
        self.assertEqual(status, 1)
        self.assertNotIn("pulse_to_edge_ps", out)
        self.assertIn("not settled", err)

    def test_design_time_options_need_a_corner(self):
        for argv in (["--folder", "somewhere"], ["--header", "header.spice"], ["--stretch", "0"]):
            with self.subTest(argv=argv):
                status, out, _ = self.run_main(argv=argv)
                self.assertEqual(status, 1)
                self.assertNotIn("pulse_to_edge_ps", out)

    def test_design_time_options_without_a_corner_say_so(self):
        for argv in (["--folder", "somewhere"], ["--header", "header.spice"]):
            with self.subTest(argv=argv):
                _, _, err = self.run_main(argv=argv)
                self.assertEqual(err, "delay: --folder and --header need --corner\n")


if __name__ == "__main__":
    unittest.main()
