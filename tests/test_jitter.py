import math
import os
import re
import shutil
import stat
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO
from pathlib import Path
from unittest import mock

import numpy as np

from potlock import codes, model
from potlock.benches import counters, jitter, warm

PS = 1e-12
NS = 1e-9
PERIOD = model.PERIOD_S
VDD = 1.2
SEED = re.compile(r"seed", re.IGNORECASE)
FREQUENCY = np.logspace(3, 11, 321)


def tables(white=2.3e-12, corner_hz=20e6, resistance=45.8e3, pole_hz=130e6, frequency=FREQUENCY):
    """A white floor with a flicker part, seen through a single pole."""
    impedance = resistance / (1 + 1j * frequency / pole_hz)
    density = white * np.sqrt(1 + corner_hz / frequency)
    noise = {"frequency": list(frequency), "onoise_spectrum": list(density * np.abs(impedance))}
    held = {"frequency": list(frequency), "impedance_re": list(impedance.real), "impedance_im": list(impedance.imag)}
    return noise, held


def write_table(path, columns):
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns.values())]
    Path(path).write_text(" " + " ".join(columns) + "\n" + "\n".join(rows) + "\n")


def spectrum(**options):
    noise, held = tables(**options)
    return jitter.spectrum("in", noise, held, 0.6, 0.6)


def twin_trace(delays, step=5 * PS, stop=None, supply=None):
    """Pulses at every period's start and out rising the given delay after each peak, up to the supply."""
    stop = stop or (len(delays) - 0.5) * PERIOD
    time = np.arange(0, stop + step / 2, step)
    index = np.floor(time / PERIOD).astype(int)
    phase = time - index * PERIOD
    shape = np.clip(1 - np.abs(phase - 10 * PS) / (10 * PS), 0, None)
    rise = 10 * PS + np.asarray(delays)[index]
    ramp = np.minimum(phase - rise, rise + PERIOD / 2 - phase) / (20 * PS) + 0.5
    high = VDD if supply is None else np.asarray(supply)[index]
    return {"time": time, "v(shape)": shape, "v(out)": high * np.clip(ramp, 0, 1),
            "v(xdut.vauto)": np.full(time.size, 0.56)}


def edges_of(trace):
    peaks = counters.pulse_times(trace["time"], trace["v(shape)"])
    return peaks, counters.rising_edges(trace["time"], trace["v(out)"], VDD / 2)


class Spectra(unittest.TestCase):
    def test_white_floor_corner_and_pole(self):
        found = spectrum()
        self.assertAlmostEqual(found.white / 2.3e-12, 1, delta=0.001)
        self.assertAlmostEqual(jitter.flicker_corner(found.frequency, found.density) / 20e6, 1, delta=0.02)
        self.assertAlmostEqual(found.pole_hz / 130e6, 1, delta=0.01)
        self.assertTrue(np.allclose(found.density, 2.3e-12 * np.sqrt(1 + 20e6 / FREQUENCY)))

    def test_corner_between_grid_points(self):
        # the grid steps by 6 % near 23 MHz, between 22.4 MHz and 23.7 MHz
        found = spectrum(corner_hz=23e6)
        self.assertFalse(np.any(np.isclose(FREQUENCY, 23e6, rtol=0.01)))
        self.assertAlmostEqual(jitter.flicker_corner(found.frequency, found.density) / 23e6, 1, delta=0.005)

    def test_corner_below_the_band(self):
        found = spectrum(corner_hz=100)
        self.assertIsNone(jitter.flicker_corner(found.frequency, found.density))

    def test_white_rms_of_a_single_pole(self):
        found = spectrum(corner_hz=0)
        expected = 2.3e-12 * 45.8e3 * math.sqrt(math.pi / 2 * 130e6)
        self.assertAlmostEqual(jitter.white_rms(found) / expected, 1, delta=0.005)

    def test_band_rms_of_a_flat_density(self):
        power = np.full(FREQUENCY.size, 4.0)
        self.assertAlmostEqual(jitter.band_rms(FREQUENCY, power, 1e6, 2e6), math.sqrt(4e6), delta=1)
        with self.assertRaisesRegex(jitter.JitterError, "outside the spectrum"):
            jitter.band_rms(FREQUENCY, power, 100, 1e6)
        with self.assertRaisesRegex(jitter.JitterError, "outside the spectrum"):
            jitter.band_rms(FREQUENCY, power, 1e6, 1e12)

    def test_own_impedance_removes_the_holding_resistor(self):
        node = 80e3 / (1 + 1j * FREQUENCY / 70e6)
        held = 1 / (1 / node + 1 / jitter.HOLD_OHM)
        noise, _ = tables()
        table = {"frequency": list(FREQUENCY), "impedance_re": list(held.real), "impedance_im": list(held.imag)}
        found = jitter.spectrum("in", noise, table, 0.6, 0.6, jitter.HOLD_OHM)
        self.assertTrue(np.allclose(found.own, node))
        self.assertTrue(np.allclose(jitter.spectrum("n1", noise, table, 0.6, 0.6).own, held))

    def test_pole_exactly_at_the_last_point(self):
        frequency = np.array([1e6, 1e7, 1e8])
        impedance = np.array([1e4, 0.9e4, 1e4 / math.sqrt(2)])
        self.assertEqual(np.abs(impedance[-1]), np.abs(impedance[0]) / math.sqrt(2))
        self.assertAlmostEqual(jitter.pole(frequency, impedance) / 1e8, 1, delta=1e-9)

    def test_impedance_that_never_falls_fails(self):
        noise, held = tables(pole_hz=1e13)
        with self.assertRaisesRegex(jitter.JitterError, "never falls 3 dB"):
            jitter.spectrum("in", noise, held, 0.6, 0.6).pole_hz

    def test_garbled_tables_fail(self):
        noise, held = tables()
        cases = {"same frequencies": ({**noise, "frequency": list(FREQUENCY * 1.01)}, held),
                 "not positive": ({**noise, "onoise_spectrum": [0.0] + noise["onoise_spectrum"][1:]}, held),
                 "zero impedance": (noise, {**held, "impedance_re": [0.0] * FREQUENCY.size,
                                            "impedance_im": [0.0] * FREQUENCY.size}),
                 "too few": ({"frequency": [1e3], "onoise_spectrum": [1e-6]},
                             {"frequency": [1e3], "impedance_re": [1e4], "impedance_im": [0.0]}),
                 "do not rise": ({**noise, "frequency": list(FREQUENCY[::-1])},
                                 {**held, "frequency": list(FREQUENCY[::-1])})}
        for message, (noise_table, held_table) in cases.items():
            with self.subTest(message), self.assertRaisesRegex(jitter.JitterError, message):
                jitter.spectrum("in", noise_table, held_table, 0.6, 0.6)

    def test_missing_or_garbled_table_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            with self.assertRaisesRegex(jitter.JitterError, "ngspice wrote no"):
                jitter.read_tables(folder)
            (folder / jitter.NOISE_TABLE).write_text(" frequency onoise_spectrum\n 1e3 nan\n")
            (folder / jitter.IMPEDANCE_TABLE).write_text(" frequency impedance_re impedance_im\n 1e3 1e4 0\n")
            with self.assertRaisesRegex(jitter.JitterError, "not a number"):
                jitter.read_tables(folder)
            (folder / jitter.NOISE_TABLE).write_text(" frequency inoise_spectrum\n 1e3 1e-6\n")
            with self.assertRaisesRegex(jitter.JitterError, "expected 'frequency onoise_spectrum'"):
                jitter.read_tables(folder)

    def test_largest_contributors(self):
        output = "\n".join(["onoise_total = 2.3e-03",
                            "onoise_total_n.xdut.x82.nsg13_lv_pmos = 2.0e-03",
                            "onoise_total_n.xdut.x82.nsg13_lv_pmos_idid = 1.2e-03",
                            "onoise_total_n.xdut.x82.nsg13_lv_pmos_flicker = 1.6e-03",
                            "onoise_total_n.xdut.x64.nsg13_lv_pmos = 1.0e-03",
                            "onoise_total_n.xdut.x10.nsg13_lv_pmos = 1.0e-04"])
        found = jitter.contributors(output)
        self.assertEqual([name for name, _ in found], ["n.xdut.x82.nsg13_lv_pmos", "n.xdut.x64.nsg13_lv_pmos"])
        self.assertAlmostEqual(found[0][1], 4 / 5.01, places=6)
        self.assertEqual(jitter.contributors("nothing here"), ())


class Sources(unittest.TestCase):
    def test_step_divides_the_period_within_a_tenth_of_the_time_constant(self):
        self.assertAlmostEqual(jitter.noise_step(128e6) / PS, 100)
        self.assertAlmostEqual(jitter.noise_step(200e6) / PS, 500 / 7)
        self.assertAlmostEqual(jitter.noise_step(128e6, finer=4) / PS, 25)
        for pole_hz in (50e6, 128e6, 300e6, 2e9):
            step = jitter.noise_step(pole_hz)
            self.assertLessEqual(step, 1 / (2 * math.pi * pole_hz) / 10 * (1 + 1e-9))
            self.assertAlmostEqual(PERIOD / step, round(PERIOD / step))

    def test_step_without_a_pole_fails(self):
        for pole_hz in (0, -1e6, float("nan")):
            with self.assertRaises(jitter.JitterError):
                jitter.noise_step(pole_hz)

    def test_sigma_gives_the_density(self):
        self.assertAlmostEqual(jitter.source_sigma(2.26e-12, 100 * PS), 2.26e-12 / math.sqrt(2e-10))

        # the density of a held gaussian sequence at low frequency, from averaged periodograms
        step, sigma = 100 * PS, 1.0
        hold, records, length = 8, 400, 512
        values = np.random.default_rng(5).normal(0, sigma, (records, length))
        held = np.repeat(values, hold, axis=1)
        sample = step / hold
        spectrum = np.fft.rfft(held, axis=1)
        power = 2 * sample / held.shape[1] * np.mean(np.abs(spectrum) ** 2, axis=0)
        density = math.sqrt(np.mean(power[1:9]))
        self.assertAlmostEqual(jitter.source_sigma(density, step) / sigma, 1, delta=0.05)

    def test_sizing_without_density_fails(self):
        with self.assertRaises(jitter.JitterError):
            jitter.source_sigma(0, 100 * PS)
        with self.assertRaises(jitter.JitterError):
            jitter.source_sigma(2e-12, 0)

    def test_source_lines(self):
        lines = jitter.source_lines([("in", 1.6e-7), ("xdut.n1", 1.2e-10)], 100 * PS)
        self.assertEqual(lines, ["Inoise0 0 in dc 0 trrandom(2 100p 0 1.6e-07 0)",
                                 "Inoise1 0 xdut.n1 dc 0 trrandom(2 100p 0 1.2e-10 0)"])


class StaticCheck(unittest.TestCase):
    def test_limit_on_both_sides(self):
        expected = 1.6e-3
        for ratio in (0.801, 0.999, 1.199):
            self.assertAlmostEqual(jitter.static_check(ratio * expected, expected), ratio)
        for ratio in (0.799, 1.201):
            with self.subTest(ratio=ratio), self.assertRaisesRegex(jitter.JitterError, "outside 20 %"):
                jitter.static_check(ratio * expected, expected)

    def test_rms_about_the_mean(self):
        time = np.linspace(0, 100 * NS, 20001)
        values = 0.6 + 2e-3 * np.sin(2 * math.pi * time / NS)
        self.assertAlmostEqual(jitter.static_rms(time, values, 0) / (2e-3 / math.sqrt(2)), 1, delta=1e-4)

        # a settle that the start leaves out
        values[time < 10 * NS] = 1.0
        self.assertAlmostEqual(jitter.static_rms(time, values, 10 * NS) / (2e-3 / math.sqrt(2)), 1, delta=1e-3)

    def test_short_trace_fails(self):
        with self.assertRaisesRegex(counters.MeasureError, "too few"):
            jitter.static_rms(np.array([0, 1, 2]) * NS, np.zeros(3), 1.5 * NS)


class Slopes(unittest.TestCase):
    def test_slope_of_a_curved_edge_at_its_crossing(self):
        # v = 0.5 + a t^2 on uneven samples crosses 0.6 at t = sqrt(0.1 / a) with slope 2 sqrt(0.1 a)
        a = 1e21
        time = np.array([0, 1, 3, 7, 10, 14, 20]) * PS
        crossings, slopes = jitter.crossing_slopes(time, 0.5 + a * time ** 2, 0.6, True)
        self.assertAlmostEqual(crossings[0] / math.sqrt(0.1 / a), 1, delta=0.02)
        self.assertAlmostEqual(slopes[0] / (2 * math.sqrt(0.1 * a)), 1, delta=0.01)

    def test_falling_edge_and_the_last_crossing_before_each_edge(self):
        time = np.arange(0, 1001) * PS
        values = np.where(time < 500 * PS, 1.2 - 2e10 * time, 2e10 * (time - 500 * PS) - 8.8)
        values = np.clip(values, 0, 1.2)
        slopes = jitter.edge_slopes(time, values, 0.6, False, [200 * PS, 900 * PS])
        self.assertTrue(np.allclose(slopes, 2e10))

    def test_edge_without_a_crossing_before_it_fails(self):
        time = np.arange(0, 101) * PS
        with self.assertRaisesRegex(counters.MeasureError, "no crossing"):
            jitter.edge_slopes(time, 1e10 * time, 0.6, True, [50 * PS])


class AddedJitter(unittest.TestCase):
    periods = 110

    def span(self, start=4.25 * PERIOD, periods=jitter.WINDOW_PERIODS):
        return counters.Window(start, start + periods * PERIOD)

    def test_rms_of_unequal_sequences_in_both_orders(self):
        base = np.full(self.periods, 230 * PS)
        extra = 0.3 * PS * np.sin(np.arange(self.periods))
        quiet, noisy = edges_of(twin_trace(base)), edges_of(twin_trace(base + extra))
        chosen = np.arange(5, 105)
        expected = math.sqrt(np.mean(extra[chosen] ** 2))
        for first, second in ((quiet, noisy), (noisy, quiet)):
            found, count = jitter.added_jitter(first, second, self.span())
            self.assertEqual(count, 100)
            self.assertAlmostEqual(found / expected, 1, delta=1e-3)

    def test_equal_twins_add_nothing(self):
        quiet = edges_of(twin_trace(np.full(self.periods, 230 * PS)))
        self.assertAlmostEqual(jitter.added_jitter(quiet, quiet, self.span())[0], 0)

    def test_missing_edge_fails(self):
        quiet = edges_of(twin_trace(np.full(self.periods, 230 * PS)))
        peaks, edges = quiet
        for skipped in (edges[:40], np.concatenate([edges[:40], edges[41:]])):
            with self.assertRaisesRegex(counters.MeasureError, "0 edges"):
                jitter.added_jitter(quiet, (peaks, skipped), self.span())

    def test_extra_edge_fails(self):
        peaks, edges = edges_of(twin_trace(np.full(self.periods, 230 * PS)))
        doubled = np.sort(np.concatenate([edges, [edges[50] + 100 * PS]]))
        with self.assertRaisesRegex(counters.MeasureError, "2 edges"):
            jitter.added_jitter((peaks, edges), (peaks, doubled), self.span())

    def test_too_few_periods_fail(self):
        quiet = edges_of(twin_trace(np.full(self.periods, 230 * PS)))
        with self.assertRaisesRegex(counters.MeasureError, "99 periods, fewer than 100"):
            jitter.added_jitter(quiet, quiet, self.span(periods=99))

    def test_short_noisy_twin_fails(self):
        delays = np.full(self.periods, 230 * PS)
        quiet = edges_of(twin_trace(delays))
        noisy = edges_of(twin_trace(delays, stop=60 * PERIOD))
        with self.assertRaisesRegex(counters.MeasureError, "do not match"):
            jitter.added_jitter(quiet, noisy, self.span())

    def test_noisy_twin_that_ends_on_the_last_chosen_edge_fails(self):
        # The quiet twin chooses pulses 5 to 104. The noisy twin stops 300 ps after pulse 104, past its
        # edge and before pulse 105, which pairing needs.
        delays = np.full(self.periods, 230 * PS)
        quiet = edges_of(twin_trace(delays))
        noisy = edges_of(twin_trace(delays, stop=104 * PERIOD + 300 * PS))
        self.assertEqual(noisy[0].size, 105)
        self.assertEqual(noisy[1].size, 105)
        with self.assertRaisesRegex(counters.MeasureError, "do not match"):
            jitter.added_jitter(quiet, noisy, self.span())

    def test_twins_on_other_pulses_fail(self):
        quiet = edges_of(twin_trace(np.full(self.periods, 230 * PS)))
        with self.assertRaisesRegex(counters.MeasureError, "do not match"):
            jitter.added_jitter(quiet, (quiet[0] + 5 * PS, quiet[1]), self.span())


class Floor(unittest.TestCase):
    periods = 110

    def span(self, periods=100):
        return counters.Window(5 * PERIOD - PERIOD / 2, 5 * PERIOD - PERIOD / 2 + periods * PERIOD)

    def test_rms_about_the_mean(self):
        extra = 0.15 * PS * np.sin(np.arange(self.periods))
        quiet = edges_of(twin_trace(230 * PS + extra))
        expected = np.std(extra[5:105])
        self.assertAlmostEqual(jitter.jitter_floor(quiet, self.span()) / expected, 1, delta=1e-3)

    def test_a_constant_offset_is_no_jitter(self):
        quiet = edges_of(twin_trace(np.full(self.periods, 231 * PS)))
        self.assertAlmostEqual(jitter.jitter_floor(quiet, self.span()), 0, delta=1e-16)

    def test_too_few_periods_fail(self):
        quiet = edges_of(twin_trace(np.full(self.periods, 230 * PS)))
        with self.assertRaisesRegex(counters.MeasureError, "fewer than 100"):
            jitter.jitter_floor(quiet, self.span(periods=99))


class Shares(unittest.TestCase):
    def test_shares_of_unequal_estimates_in_both_orders(self):
        for estimates in ({"in": 0.1, "out": 0.3}, {"out": 0.3, "in": 0.1}):
            found = jitter.shares(estimates)
            self.assertAlmostEqual(found["in"], 0.1)
            self.assertAlmostEqual(found["out"], 0.9)

    def test_least_share_on_both_sides(self):
        self.assertEqual(jitter.chosen_nodes({"in": 0.00101, "n1": 0.00099, "out": 0.998}), ("in", "out"))
        self.assertEqual(jitter.chosen_nodes({"out": 0.998, "n1": 0.00099, "in": 0.00101}), ("out", "in"))

    def test_no_noise_fails(self):
        with self.assertRaisesRegex(jitter.JitterError, "nothing"):
            jitter.shares({"in": 0.0, "out": 0.0})


class Supply(unittest.TestCase):
    def test_delay_change_per_millivolt_and_its_sign(self):
        step_at = 30 * PERIOD + 50 * PS
        for after_ps, expected in ((224.5, -0.55), (232.0, 0.2)):
            after = np.arange(50) * PERIOD > step_at
            delays = np.where(after, after_ps * PS, 230 * PS)
            found = jitter.supply_sensitivity(twin_trace(delays, supply=np.where(after, VDD + 0.01, VDD)), VDD, step_at)
            with self.subTest(after=after_ps):
                self.assertAlmostEqual(found.per_mv_s / PS, expected, places=6)
                self.assertAlmostEqual(found.before_s / PS, 230, places=6)
                self.assertAlmostEqual(found.vauto_moved_v, 0)

    def test_periods_after_the_step_only_count_after_the_skip(self):
        step_at = 30 * PERIOD + 50 * PS
        delays = np.full(50, 230 * PS)
        delays[31:31 + jitter.SKIP_PERIODS] = 250 * PS
        self.assertAlmostEqual(jitter.supply_sensitivity(twin_trace(delays), VDD, step_at).per_mv_s, 0)

    def test_too_few_periods_around_the_step_fail(self):
        trace = twin_trace(np.full(40, 230 * PS))
        with self.assertRaisesRegex(counters.MeasureError, "before the step"):
            jitter.supply_sensitivity(trace, VDD, 5 * PERIOD + 50 * PS)
        with self.assertRaisesRegex(counters.MeasureError, "after the step"):
            jitter.supply_sensitivity(trace, VDD, 32 * PERIOD + 50 * PS)

    def test_supply_steps_after_the_window(self):
        noisy_stop, step_at, quiet_stop = jitter.stops()
        self.assertGreater(step_at, warm.window_start() + (jitter.WINDOW_PERIODS + 1) * PERIOD)
        self.assertGreater(quiet_stop, step_at + (jitter.SKIP_PERIODS + jitter.AFTER_PERIODS + 1) * PERIOD)
        self.assertEqual(jitter.supply(1.2, 58e-9), "PWL(0 1.2 58n 1.2 58.02n 1.21)")


class HandCheck(unittest.TestCase):
    def test_limit_on_both_sides(self):
        for ratio, passed in ((0.799, False), (0.801, True), (1.199, True), (1.201, False)):
            with self.subTest(ratio=ratio):
                self.assertEqual(jitter.hand_check(ratio * 0.1 * PS, 0.1 * PS)[1], passed)


class Decks(unittest.TestCase):
    def decks(self):
        header, netlist = "/run/header.spice", "/run/cells.spice"
        written = [jitter.noise_deck(node, header, netlist, VDD, 13, 0.56, jitter.COMMAND) for node in jitter.NODES]
        written.append(jitter.check_deck(header, netlist, VDD, 13, 0.56, 1.6e-7, 100 * PS, jitter.COMMAND))
        sources = jitter.source_lines([("in", 1.6e-7), ("out", 1.2e-10)], 100 * PS)
        written.append(warm.free_deck("quiet twin", header, netlist, VDD, 13, 10, 0.56, 80 * NS, jitter.COMMAND,
                                      sources, jitter.QUIET_NAMES, supply=jitter.supply(VDD, 75 * NS)))
        return written

    def test_no_deck_holds_a_seed(self):
        for text in self.decks():
            self.assertIsNone(SEED.search(text), text.splitlines()[0])

    def test_static_case_of_in(self):
        lines = self.decks()[0].splitlines()
        for line in ("Vreset xdut.reset 0 0", "Rhold hold in 1 noisy=0", "Isink in 0 dc 0", "Iprobe 0 in dc 0 ac 1",
                     "Vhold xdut.vauto 0 0.560000", "Cphotodiode in 0 1e-14", "let gap = v(xdut.n1) - v(in)",
                     "alter isink dc = sink", "alter rhold 100000", ".options num_threads=1"):
            self.assertIn(line, lines)

    def test_later_nodes_hold_the_driver_and_the_load(self):
        lines = self.decks()[2].splitlines()
        for line in ("Vdrive xdut.n1 0 0.6", "Vload xdut.out_b 0 0.6", "Iprobe 0 xdut.reset dc 0 ac 1",
                     "let gap = v(xdut.reset) - v(xdut.n1)", "alter vload dc = trip", "noise v(xdut.reset) iprobe "
                     "dec 40 1k 100g 1"):
            self.assertIn(line, lines)
        self.assertNotIn("Vload", self.decks()[4])

    def test_check_runs_whole_steps(self):
        lines = self.decks()[5].splitlines()
        self.assertIn("Inoise0 0 in dc 0 trrandom(2 100p 0 1.6e-07 0)", lines)
        self.assertIn("tran 100p 210n", lines)

    def test_design_time_header_holds_signoffs_nominal_seed(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text(".subckt clock_receiver in out code0 code1 code2 code3 code4 code5 vdd vss\n.ends\n")
            bench = jitter.lock.Bench("tt", VDD, 13, folder, netlist, section="mos_tt")
            self.assertEqual(re.findall(r"^\.option seed=\d+$", bench.files["header.spice"], re.MULTILINE),
                             [".option seed=1"])


# A stand-in for ngspice: it answers each of the bench's decks from the spectra that setUp writes, a
# balance at 0.5634 V, twins whose edges come 230 ps after each peak, the noisy twin's 0.2 ps off by
# turns, and 5.5 ps earlier after the step on vdd.
STAND_IN = r'''
import math, os, re, shutil, sys
from pathlib import Path
import numpy as np

deck = Path(sys.argv[2]).read_text()
name = sys.argv[2][:-3]
failure = os.environ.get("JITTER_FAILURE", "")
cases = Path(os.environ["JITTER_CASES"])
stop_ns = float(re.search(r"^tran \S+ (\S+)n$", deck, re.M).group(1)) if "\ntran " in deck else 0.0


def write(path, columns):
    names = list(columns)
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns.values())]
    Path(path).write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def wave(time, rises, high, vdd):
    index = np.clip(np.floor(time / 500e-12).astype(int), 0, rises.size - 1)
    phase = time - index * 500e-12
    rise = rises[index]
    return vdd * np.clip(np.minimum(phase - rise, rise + high - phase) / 20e-12 + 0.5, 0, 1)


def trace(names, delays, supply, current=0.0):
    """Every column that the deck asks for, locked with the given delays; other nodes sit at 0.5 V."""
    time = np.arange(0, stop_ns * 1e-9 + 5e-12, 10e-12)
    count = delays.size
    ones = np.ones(count)
    phase = time % 500e-12
    known = {"time": time, "v(shape)": np.clip(1 - np.abs(phase - 10e-12) / 10e-12, 0, None),
             "v(in)": wave(time, 3e-12 * ones, 250e-12, 1.2),
             "v(out)": wave(time, delays + 10e-12, 250e-12, supply),
             "v(xdut.vauto)": np.full(time.size, 0.5634),
             "v(xdut.n1)": 1.2 - wave(time, 40e-12 * ones, 250e-12, 1.2),
             "v(xdut.reset)": wave(time, 80e-12 * ones, 250e-12, 1.2),
             "v(xdut.out_b)": 1.2 - wave(time, 160e-12 * ones, 250e-12, 1.2),
             "i(vhold)": np.full(time.size, current)}
    return {key: known.get(key, np.full(time.size, 0.5)) for key in names}


def asked(trace_name):
    return ["time", *re.search(rf"^wrdata {trace_name} (.*)$", deck, re.M).group(1).split()]


count = int(stop_ns / 0.5) + 2
if name == "held":
    vauto = float(re.search(r"^Vhold xdut.vauto 0 (\S+)$", deck, re.M).group(1))
    write("held.txt", trace(asked("held.txt"), np.full(count, 230e-12), 1.2, 14e-6 * (0.5634 - vauto)))
elif name == "capacitance":
    print("capacitance = 1.2e-12")
elif name == "static":
    node = "in" if "static case of in " in deck else "later"
    if not (failure == "missing noise table" and node == "in"):
        shutil.copyfile(cases / f"{node}_noise.txt", "noise.txt")
    if failure == "garbled noise table" and node == "in":
        Path("noise.txt").write_text(" frequency onoise_spectrum\n 1e3 garbled\n")
    shutil.copyfile(cases / f"{node}_impedance.txt", "impedance.txt")
    print("trip = 6.000000e-01\nheld_v = 6.000000e-01\nsink = 2.800000e-05")
    print("onoise_total_n.xdut.x82.nsg13_lv_pmos = 2.0e-03\nonoise_total_n.xdut.x64.nsg13_lv_pmos = 1.0e-03")
elif name == "check":
    step = float(re.search(r"trrandom\(2 (\S+)p", deck).group(1)) * 1e-12
    rms = float(os.environ["JITTER_STATIC_RMS"]) * (1.3 if failure == "static miss" else 1.0)
    time = np.arange(0, stop_ns * 1e-9 + step / 4, step / 2)
    if failure != "missing static trace":
        write("static.txt", {"time": time, "v(in)": 0.6 + rms * math.sqrt(2) * np.sin(time / 1e-9)})
elif name == "free" and failure != "missing trace":
    peaks = np.arange(count) * 500e-12 + 10e-12
    delays = np.full(count, 230e-12)
    supply = 1.2
    step = re.search(r"^Vdd vdd 0 PWL\(0 \S+ (\S+)n", deck, re.M)
    if step:
        after = peaks > float(step.group(1)) * 1e-9
        delays[after] -= 5.5e-12
        supply = np.where(np.arange(0, stop_ns * 1e-9 + 5e-12, 10e-12) > float(step.group(1)) * 1e-9, 1.21, 1.2)
    if "noisy twin" in deck:
        delays += 0.2e-12 * (-1) ** np.arange(count)
    write("free.txt", trace(asked("free.txt"), delays, supply))
    if failure == "garbled trace":
        Path("free.txt").write_text(Path("free.txt").read_text().replace("e-", "x-", 1))
'''


class Command(unittest.TestCase):
    """The whole bench with a stand-in for ngspice on PATH."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        (self.folder / "bin").mkdir()
        script = self.folder / "bin" / "ngspice"
        script.write_text(f"#!{sys.executable}\n{STAND_IN}")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        self.header = self.folder / "header.spice"
        self.header.write_text(".option seed=7\n.temp 27\n")
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text(".subckt clock_receiver in out code0 code1 code2 code3 code4 code5 vdd vss\n.ends\n")

        # the spectra that the stand-in copies, and the rms that the static case should show
        for node, resistance in (("in", 45.8e3), ("later", 104e3)):
            noise, held = tables(resistance=resistance)
            write_table(self.folder / f"{node}_noise.txt", noise)
            write_table(self.folder / f"{node}_impedance.txt", held)
        found = spectrum()
        step = jitter.noise_step(found.pole_hz)
        self.static_rms = jitter.white_rms(found, 1 / (jitter.STATIC_STEPS * step), 1 / (2 * step))

    def run_command(self, failure="", argv=()):
        environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(self.header),
                       "SIGNOFF_NETLIST": str(self.netlist), "SIGNOFF_DIR": str(self.folder / "run")}
        path = {"PATH": f"{self.folder / 'bin'}{os.pathsep}{os.environ['PATH']}", "JITTER_FAILURE": failure,
                "JITTER_CASES": str(self.folder), "JITTER_STATIC_RMS": repr(self.static_rms)}
        out, err = StringIO(), StringIO()
        with mock.patch.dict(os.environ, path), redirect_stdout(out), redirect_stderr(err):
            status = jitter.main(list(argv), environment)
        return status, out.getvalue(), err.getvalue()

    def printed(self, text):
        return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}

    def test_figures(self):
        status, out, err = self.run_command()
        self.assertEqual(status, 0, err)
        figures = self.printed(out)
        self.assertAlmostEqual(figures["added_jitter_ps"], 0.2, delta=0.002)
        self.assertAlmostEqual(figures["supply_sensitivity_ps_per_mv"], -0.55, delta=0.002)
        self.assertAlmostEqual(figures["in_white_noise_pa_rthz"], 2.3, delta=0.01)
        self.assertAlmostEqual(figures["in_pole_mhz"], 130, delta=1.5)
        self.assertAlmostEqual(figures["static_rms_mv"] / figures["static_noise_mv"], 1, delta=0.01)
        self.assertEqual(figures["dac_code"], codes.load()["tt"]["code"])
        self.assertIn("sources on in", out)

    def test_written_decks_hold_no_seed(self):
        status, _, err = self.run_command()
        self.assertEqual(status, 0, err)
        decks = list((self.folder / "run").rglob("*.sp"))
        self.assertEqual(len(decks), 11)
        for deck in decks:
            text = deck.read_text()
            self.assertIsNone(SEED.search(text), deck)
            self.assertIn(f".include {self.header}", text)

    def test_static_miss_fails_before_the_twins(self):
        status, out, err = self.run_command("static miss")
        self.assertEqual(status, 1)
        self.assertIn("outside 20 %", err)
        self.assertNotIn("added_jitter_ps", out)
        self.assertFalse((self.folder / "run" / "noisy").exists())

    def test_missing_or_garbled_noise_table_fails(self):
        for failure, message in (("missing noise table", "ngspice wrote no"), ("garbled noise table", "not a number")):
            with self.subTest(failure):
                status, out, err = self.run_command(failure)
                self.assertEqual(status, 1)
                self.assertIn(message, err)
                self.assertNotIn("added_jitter_ps", out)

    def test_missing_or_garbled_trace_fails(self):
        for failure, message in (("missing trace", "ngspice wrote no"), ("garbled trace", "not a number"),
                                 ("missing static trace", "static.txt")):
            with self.subTest(failure):
                status, out, err = self.run_command(failure)
                self.assertEqual(status, 1)
                self.assertIn(message, err)
                self.assertNotIn("added_jitter_ps", out)

    def test_design_options_need_a_corner(self):
        for argv in (["--hand-check"], ["--finer", "4"], ["--step-ps", "1"], ["--folder", "x"]):
            with self.subTest(argv=argv):
                status, _, err = self.run_command(argv=argv)
                self.assertEqual(status, 1)
                self.assertIn("need --corner", err)


if __name__ == "__main__":
    unittest.main()
