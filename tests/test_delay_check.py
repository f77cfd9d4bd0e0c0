import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO
from pathlib import Path
from unittest import mock

from potlock import codes, spice
from potlock.benches import delay, delay_check

PS = 1e-12


def sample(delay_ps):
    return delay.Sample(delay_ps * PS, 0.0, 0.1, 0.55, 0.1 * PS, 0.6, 0.04)


def sample_folder(folder, text="pulse_to_edge_ps = -1.9\ndelay_ps = 228.11\n", files=("header.spice", "cells.spice")):
    folder = Path(folder)
    (folder / "command.log").write_text(text)
    for name in files:
        (folder / name).write_text("* file\n")
    return folder


class Compare(unittest.TestCase):
    def test_just_past_the_tolerance_on_each_side(self):
        for found, holds in ((229.0, True), (229.01, False), (227.0, True), (226.99, False)):
            with self.subTest(found=found):
                self.assertEqual(delay_check.compare("test", found, 228.0)[1], holds)

    def test_swapped_edge_or_factor_of_two_is_caught(self):
        self.assertFalse(delay_check.compare("test", 228.0 + 250.0, 228.0)[1])
        self.assertFalse(delay_check.compare("test", 228.0 / 2, 228.0)[1])


class Recorded(unittest.TestCase):
    def test_delay_as_printed(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(delay_check.recorded(sample_folder(folder)), 228.11)

    def test_missing_or_garbled_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(delay_check.CheckError):
                delay_check.recorded(folder)
            for text in ("pulse_to_edge_ps = -1.9\n", "delay_ps = 228.1x\n", "delay_ps = 1\ndelay_ps = 2\n"):
                with self.subTest(text=text):
                    with self.assertRaises(delay_check.CheckError):
                        delay_check.recorded(sample_folder(folder, text))

    def test_folder_without_header_or_netlist_fails(self):
        for files in (("cells.spice",), ("header.spice",)):
            with self.subTest(files=files), tempfile.TemporaryDirectory() as folder:
                with self.assertRaisesRegex(delay_check.CheckError, "no"):
                    delay_check.sample_bench(sample_folder(folder, files=files), Path(folder) / "run")

    def test_complete_folder_gives_the_sample_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            sample = sample_folder(folder)
            bench = delay_check.sample_bench(sample, sample / "run")
            self.assertEqual((bench.corner, bench.code), ("tt", codes.load()["tt"]["code"]))
            self.assertEqual(bench.vdd, spice.corners()["tt"]["vdd"])
            self.assertEqual(bench.netlist, (sample / "cells.spice").resolve())
            self.assertEqual(bench.header, (sample / "header.spice").resolve())
            self.assertEqual(bench.folder, (sample / "run").resolve())

            # the sample's own header carries its seed, so the bench writes none of its own
            self.assertEqual(bench.files, {})


class Command(unittest.TestCase):
    def run_main(self, fine, long):
        out, err = StringIO(), StringIO()
        def run(bench, nominal_s, step_s=None, stretch=1, report=None):
            found = fine if step_s else long
            if isinstance(found, Exception):
                raise found
            return found

        runs = mock.Mock(side_effect=run)
        with tempfile.TemporaryDirectory() as folder:
            sample_folder(folder)
            with mock.patch.object(delay_check, "sample_bench", return_value=None), \
                    mock.patch.object(delay_check.delay, "run", runs), redirect_stdout(out), redirect_stderr(err):
                status = delay_check.main([folder, "--folder", str(Path(folder) / "check")])
        return status, out.getvalue(), runs

    def test_both_runs_agree(self):
        status, out, runs = self.run_main(sample(228.3), sample(228.0))
        self.assertEqual(status, 0)
        options = sorted(((call.kwargs.get("step_s"), call.kwargs.get("stretch")) for call in runs.call_args_list),
                         key=str)
        self.assertEqual(options, [(2 * PS, None), (None, 4)])

    def test_either_run_apart_fails(self):
        for fine, long in ((229.2, 228.0), (228.0, 226.9)):
            with self.subTest(fine=fine, long=long):
                status, out, _ = self.run_main(sample(fine), sample(long))
                self.assertEqual(status, 1)
                self.assertIn("outside", out)

    def test_failed_run_is_not_judged(self):
        status, out, _ = self.run_main(delay.DelayError("not settled"), sample(228.0))
        self.assertEqual(status, 2)
        self.assertIn("not judged", out)


if __name__ == "__main__":
    unittest.main()
