import json
import os
import re
import shutil
import stat
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO
from pathlib import Path
from unittest import mock

import numpy as np

from potlock import codes
from potlock.benches import counters, lock

PS = 1e-12
NS = 1e-9
VDD = 1.2
TRIP_V = 0.6
SEED = re.compile(r"seed", re.IGNORECASE)

NETLIST_WITH_INVERTER = """.subckt inverter in out vdd vss
.ends inverter
.subckt clock_receiver in out code0 code1 code2 code3 code4 code5 vdd vss
.ends clock_receiver
"""
EXTRACTED = """* clock_receiver, extracted by Magic
.subckt clock_receiver in out code0 code1 code2 code3 code4 code5 vdd vss
.ends clock_receiver
"""

# a stand-in for ngspice: the trip run prints its point, the lock run writes the trace named in $LOCK_TRACE
STAND_IN = """#!/bin/sh
case "$2" in
  trip.sp) echo "trip_v = 6.000000e-01" ;;
  lock.sp) cp "$LOCK_TRACE" lock.txt; echo "trip_v = 6.000000e-01" ;;
esac
"""
FAILING = "#!/bin/sh\necho 'trip_v = 6.000000e-01'\nexit 1\n"
ERROR_LINE = "#!/bin/sh\necho 'Error: unknown subckt: xdut in out clock_receiver'\ncp \"$LOCK_TRACE\" lock.txt\n"


def locked_trace(stop_s=lock.STOP_S, delay_s=150 * PS, high_s=250 * PS, in_at_start=0.5, current=-100e-6):
    """Pulses at every period's start, out and reset rising delay_s after each peak, in rising to in_at_start."""
    corners = {"v(shape)": [], "v(out)": [], "v(xdut.reset)": [], "v(in)": []}
    period = lock.model.PERIOD_S
    for index in range(int(stop_s / period) + 1):
        start = index * period
        peak = start + 10 * PS
        corners["v(shape)"] += [(start, 0.0), (peak, 1.0), (start + 20 * PS, 0.0)]
        for name in ("v(out)", "v(xdut.reset)"):
            corners[name] += [(peak + delay_s - 10 * PS, 0.0), (peak + delay_s + 10 * PS, VDD),
                              (peak + delay_s + high_s - 10 * PS, VDD), (peak + delay_s + high_s + 10 * PS, 0.0)]
        corners["v(in)"] += [(start, in_at_start), (start + 100 * PS, 1.0), (start + 300 * PS, 0.1)]
    times = sorted({time for points in corners.values() for time, _ in points if time <= stop_s} | {0.0, stop_s})
    trace = {"time": np.array(times)}
    for name, points in corners.items():
        points.sort()
        trace[name] = np.interp(times, [time for time, _ in points], [value for _, value in points])
    trace["v(xdut.vauto)"] = np.full(len(times), 0.6)
    trace["i(vdd)"] = np.full(len(times), current)
    return trace


def wrdata(trace):
    lines = ["".join(f" {name:<15}" for name in lock.NAMES)]
    for row in zip(*(trace[name] for name in lock.NAMES)):
        lines.append("".join(f"{value: .10e} " for value in row))
    return "\n".join(lines) + "\n"


def codes_file(folder, corners):
    path = Path(folder) / "codes.json"
    path.write_text(json.dumps({"corners": corners}))
    return path


class Code(unittest.TestCase):
    def test_committed_code_of_every_corner(self):
        committed = codes.load()
        for corner, entry in committed.items():
            with self.subTest(corner=corner):
                self.assertEqual(lock.setting(corner), (entry["code"], entry["vauto"]))

    def test_trial_code_replaces_the_committed_one(self):
        committed = codes.load()
        for corner, entry in committed.items():
            trial = 63 if entry["code"] != 63 else 1
            with self.subTest(corner=corner):
                self.assertEqual(lock.setting(corner, str(trial)), (trial, entry["vauto"]))

    def test_trial_code_limits(self):
        self.assertEqual(lock.setting("tt", "1")[0], 1)
        self.assertEqual(lock.setting("tt", "63")[0], 63)
        self.assertEqual(lock.setting("tt", "16.0")[0], 16)
        for garbled in ("0", "64", "63.5", "0.0", "", "8.5", "eight", "-3", "nan", "1e9"):
            with self.subTest(trial=garbled), self.assertRaises(lock.BenchError):
                lock.setting("tt", garbled)

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(lock.BenchError, "no corner ss_1v20"):
            lock.setting("ss_1v20")

    def test_missing_codes_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(lock.BenchError, "cannot read"):
                lock.setting("tt", path=Path(folder) / "codes.json")

    def test_garbled_entries_fail(self):
        good = {"code": 17, "vauto": 0.6, "run": "search"}
        for garbled in ({**good, "code": "17"}, {**good, "code": 0}, {**good, "code": 64}, {**good, "code": True},
                        {"code": 17, "run": "search"}, {**good, "vauto": "0.6"}, {**good, "run": ""}, []):
            with self.subTest(entry=garbled), tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(lock.BenchError):
                    lock.setting("tt", path=codes_file(folder, {"tt": garbled}))

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "codes.json"
            path.write_text('{"corners": {"tt": {"code": 17,')
            with self.assertRaisesRegex(lock.BenchError, "not JSON"):
                lock.setting("tt", path=path)


class Deck(unittest.TestCase):
    def bench(self, folder, netlist_text, **options):
        netlist = Path(folder) / "cells.spice"
        netlist.write_text(netlist_text)
        return lock.Bench("tt", VDD, 17, folder, netlist, **options)

    def test_no_seed_in_the_decks_and_signoffs_nominal_seed_in_the_design_time_header(self):
        with tempfile.TemporaryDirectory() as folder:
            bench = self.bench(folder, NETLIST_WITH_INVERTER, section="mos_tt")
            _, text = bench.deck("lock bench")
            self.assertIsNone(SEED.search(text))
            self.assertEqual(SEED.findall(bench.files["header.spice"]), ["seed"])
            self.assertIn("\n.option seed=1\n", bench.files["header.spice"])
            self.assertIsNone(SEED.search(lock.trip_deck(VDD, "header.spice")))

    def test_no_seed_inside_signoff(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text(".option seed=1\n.temp 27\n.param vdd=1.2\n")
            bench = self.bench(folder, EXTRACTED, header=header)
            _, text = bench.deck("lock bench", preset=0.55)
            self.assertIsNone(SEED.search(text))
            self.assertEqual(bench.files, {})
            self.assertIn(f".include {header}", text)

    def test_deck_holds_the_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            bench = self.bench(folder, NETLIST_WITH_INVERTER, section="mos_ss")
            _, text = bench.deck("lock bench")
            self.assertIn("lib", bench.files["header.spice"])
            self.assertIn("mos_ss", bench.files["header.spice"])
        for line in (".options num_threads=1", ".ic v(xdut.vauto)=0", "Cphotodiode in 0 1e-14",
                     "Cload out 0 1e-14", "Xdut in out c0 c1 c2 c3 c4 c5 vdd 0 clock_receiver",
                     "Vcode0 c0 0 1.2", "Vcode4 c4 0 1.2", "Vcode1 c1 0 0", "tran 10p 183.5n",
                     "Xtrip trip trip vdd 0 inverter",
                     ".save v(shape) v(in) v(out) v(xdut.reset) v(xdut.vauto) i(vdd) v(trip)"):
            self.assertIn(line, text.splitlines())
        self.assertIn(".include " + str(lock.pulses.path(10)), text)

    def test_deck_without_the_trip_inverter_saves_no_trip_node(self):
        text = lock.deck("lock bench", VDD, 17, "header.spice", "cells.spice", trip=False)
        self.assertIn(".save v(shape) v(in) v(out) v(xdut.reset) v(xdut.vauto) i(vdd)\n", text)
        self.assertNotIn("v(trip)", text)

    def test_trip_inverter_only_where_the_netlist_has_one(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertTrue(lock.defines_inverter(self.bench(folder, NETLIST_WITH_INVERTER, section="mos_tt").netlist))
            self.assertFalse(lock.defines_inverter(self.bench(folder, EXTRACTED, section="mos_tt").netlist))

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(lock.BenchError, "does not exist"):
                lock.Bench("tt", VDD, 17, folder, Path(folder) / "nothing.spice", section="mos_tt")


class Margins(unittest.TestCase):
    def test_in_margin_is_the_least(self):
        time = np.array([0, 1, 2, 3, 4]) * NS
        v_in = np.array([0.50, 0.52, 0.45, 0.55, 0.40])
        self.assertAlmostEqual(lock.margin_in(time, v_in, [1 * NS, 3 * NS], TRIP_V), 0.05)
        self.assertAlmostEqual(lock.margin_in(time, v_in[::-1], [1 * NS, 3 * NS], TRIP_V), 0.05)

    def test_in_margin_negative_above_the_trip_point(self):
        time = np.array([0, 1]) * NS
        self.assertAlmostEqual(lock.margin_in(time, np.array([0.5, 0.7]), [1 * NS], TRIP_V), -0.1)

    def test_in_margin_without_pulses_fails(self):
        with self.assertRaises(counters.MeasureError):
            lock.margin_in(np.array([0, 1]) * NS, np.array([0.5, 0.5]), [], TRIP_V)

    def test_reset_margin_is_the_least(self):
        trace = locked_trace(stop_s=3 * NS)
        starts = np.array([1.0, 1.5, 2.0]) * NS
        margin = lock.margin_reset(trace["time"], trace["v(xdut.reset)"], starts, VDD / 2)
        self.assertAlmostEqual(margin / PS, 90, places=6)

        # one late fall, before and after the others
        for late in (1.0, 2.0):
            reset = np.where((trace["time"] > (late - 0.1) * NS) & (trace["time"] < (late - 0.04) * NS), VDD,
                             trace["v(xdut.reset)"])
            self.assertAlmostEqual(lock.margin_reset(trace["time"], reset, starts, VDD / 2) / PS, 40, delta=0.01)

    def test_pulse_inside_the_reset_phase_gives_a_negative_margin(self):
        trace = locked_trace(stop_s=3 * NS, high_s=360 * PS)
        starts = np.array([1.0, 1.5]) * NS
        margin = lock.margin_reset(trace["time"], trace["v(xdut.reset)"], starts, VDD / 2)
        self.assertAlmostEqual(margin / PS, -20, places=6)

    def test_reset_that_never_falls_fails(self):
        time = np.array([0, 1, 2]) * NS
        with self.assertRaisesRegex(counters.MeasureError, "never falls"):
            lock.margin_reset(time, np.full(3, VDD), [1 * NS], VDD / 2)
        with self.assertRaisesRegex(counters.MeasureError, "never falls"):
            lock.margin_reset(time, np.zeros(3), [1 * NS], VDD / 2)


class Measure(unittest.TestCase):
    def test_locked_trace(self):
        found, failed = lock.measure(locked_trace(), VDD, TRIP_V)
        self.assertEqual(failed, {})
        self.assertEqual(found["count_difference"], 0)
        self.assertAlmostEqual(found["phase_spread_ps"], 0, places=6)
        self.assertAlmostEqual(found["supply_current_ua"], 100, places=6)
        self.assertAlmostEqual(found["duty_percent"], 50, places=6)
        self.assertAlmostEqual(found["in_peak_v"], 1.0)
        self.assertAlmostEqual(found["margin_in_mv"], 100, places=6)
        self.assertAlmostEqual(found["margin_reset_ps"], 90, places=6)
        self.assertAlmostEqual(found["lock_time_ns"], 0, places=6)
        self.assertAlmostEqual(found["vauto_v"], 0.6, places=9)

    def test_unlocked_trace_reports_what_it_cannot_measure(self):
        trace = locked_trace()
        trace["v(out)"] = np.zeros_like(trace["v(out)"])
        found, failed = lock.measure(trace, VDD, TRIP_V)
        self.assertEqual(found["count_difference"], 64)
        self.assertIn("phase_spread_ps", failed)
        self.assertIn("lock_time_ns", failed)

    def test_trace_without_pulses_fails_every_window_figure(self):
        trace = locked_trace()
        trace["v(shape)"] = np.zeros_like(trace["v(shape)"])
        found, failed = lock.measure(trace, VDD, TRIP_V)
        self.assertEqual(set(found), {"in_peak_v"})
        self.assertEqual(set(failed), set(lock.FIGURES) - {"in_peak_v", "dac_code"})


class Command(unittest.TestCase):
    """The command with a stand-in for ngspice on PATH."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        (self.folder / "bin").mkdir()
        self.trace = self.folder / "trace.txt"
        self.trace.write_text(wrdata(locked_trace()))
        self.header = self.folder / "header.spice"
        self.header.write_text(".option seed=7\n.temp 27\n")
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text(EXTRACTED)

    def stand_in(self, script):
        path = self.folder / "bin" / "ngspice"
        path.write_text(script)
        path.chmod(path.stat().st_mode | stat.S_IEXEC)

    def environment(self, corner="tt", **more):
        return {"SIGNOFF_CORNER": corner, "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(self.header),
                "SIGNOFF_NETLIST": str(self.netlist), "SIGNOFF_DIR": str(self.folder / "run"), **more}

    def run_command(self, environment, argv=()):
        out, err = StringIO(), StringIO()
        path = {"PATH": f"{self.folder / 'bin'}{os.pathsep}{os.environ['PATH']}", "LOCK_TRACE": str(self.trace)}
        with mock.patch.dict(os.environ, path), redirect_stdout(out), redirect_stderr(err):
            status = lock.main(list(argv), environment)
        return status, out.getvalue(), err.getvalue()

    def printed(self, text):
        return {name: value for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}

    def test_committed_code_is_printed_at_every_corner(self):
        self.stand_in(STAND_IN)
        for corner, entry in codes.load().items():
            with self.subTest(corner=corner):
                status, out, err = self.run_command(self.environment(corner))
                self.assertEqual(status, 0, err)
                figures = self.printed(out)
                self.assertEqual(figures["dac_code"], str(entry["code"]))
                self.assertEqual(set(figures), set(lock.FIGURES))
                self.assertEqual(figures["count_difference"], "0")

    def test_trial_code_is_printed(self):
        self.stand_in(STAND_IN)
        for trial in ("40", "40.0"):
            with self.subTest(trial=trial):
                status, out, err = self.run_command(self.environment("ff_1v26", SIGNOFF_CODE=trial))
                self.assertEqual(status, 0, err)
                self.assertEqual(self.printed(out)["dac_code"], "40")
                self.assertIn("Vcode3 c3 0 1.2", (self.folder / "run" / "lock" / "lock.sp").read_text())

    def test_trip_point_from_a_dc_run_for_an_extracted_netlist(self):
        self.stand_in(STAND_IN)
        status, out, _ = self.run_command(self.environment())
        self.assertEqual(status, 0)
        self.assertIn("DC run of the schematic inverter", out)
        self.assertTrue((self.folder / "run" / "trip" / "trip.sp").is_file())
        self.assertNotIn("Xtrip", (self.folder / "run" / "lock" / "lock.sp").read_text())

    def test_written_decks_hold_no_seed(self):
        self.stand_in(STAND_IN)
        self.run_command(self.environment())
        decks = list((self.folder / "run").rglob("*.sp"))
        self.assertEqual(len(decks), 2)
        for deck in decks:
            self.assertIsNone(SEED.search(deck.read_text()), deck.name)

    def test_ngspice_exit_code_fails(self):
        self.stand_in(FAILING)
        status, out, err = self.run_command(self.environment())
        self.assertEqual(status, 1)
        self.assertIn("exit code 1", err)
        self.assertNotIn("count_difference", out)

    def test_ngspice_error_line_fails(self):
        self.stand_in(ERROR_LINE)
        status, out, err = self.run_command(self.environment())
        self.assertEqual(status, 1)
        self.assertIn("unknown subckt", err)
        self.assertNotIn("count_difference", out)

    def test_missing_trace_fails(self):
        self.stand_in("#!/bin/sh\necho 'trip_v = 6.000000e-01'\n")
        status, _, err = self.run_command(self.environment())
        self.assertEqual(status, 1)
        self.assertIn("lock.txt", err)

    def test_failed_measure_fails(self):
        trace = locked_trace()
        trace["v(out)"] = np.zeros_like(trace["v(out)"])
        self.trace.write_text(wrdata(trace))
        self.stand_in(STAND_IN)
        status, out, err = self.run_command(self.environment())
        self.assertEqual(status, 1)
        self.assertIn("count_difference = 64", out)
        self.assertIn("phase_spread_ps cannot be measured", err)

    def test_missing_corner_fails(self):
        self.stand_in(STAND_IN)
        status, _, err = self.run_command(self.environment("ss_1v20"))
        self.assertEqual(status, 1)
        self.assertIn("no corner ss_1v20", err)

    def test_missing_or_garbled_environment_fails(self):
        self.stand_in(STAND_IN)
        environment = self.environment()
        del environment["SIGNOFF_NETLIST"]
        status, _, err = self.run_command(environment)
        self.assertEqual(status, 1)
        self.assertIn("SIGNOFF_NETLIST is not set", err)
        status, _, err = self.run_command(self.environment(SIGNOFF_VDD="1,2"))
        self.assertEqual(status, 1)
        status, _, err = self.run_command(self.environment(SIGNOFF_CODE="17x"))
        self.assertEqual(status, 1)
        self.assertIn("not a whole number", err)


if __name__ == "__main__":
    unittest.main()
