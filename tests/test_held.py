import contextlib
import io
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from potlock import spice
from potlock.benches import held

CORNERS = ["tt", "ss_1v14", "ss_1v26", "ff_1v14", "ff_1v26"]


class Held(unittest.TestCase):
    def judged(self, check, values, accepted=frozenset()):
        return held.judge(check, dict(zip(CORNERS, values)), set(accepted))

    def test_band_inside_and_on_both_edges_passes(self):
        _, unlisted, stale = self.judged("band", [1.6, 1.7, 1.8, 1.9, 2.0])
        self.assertEqual((unlisted, stale), ([], []))

    def test_band_just_outside_either_edge_fails(self):
        for values in ([1.8, 1.599, 1.8, 1.8, 1.8], [1.8, 1.8, 1.8, 2.001, 1.8]):
            _, unlisted, _ = self.judged("band", values)
            self.assertEqual(len(unlisted), 1, values)

    def test_peak_just_past_its_limit_fails(self):
        _, unlisted, _ = self.judged("in_peak", [1.5, 1.2, 1.3, 1.4, 1.5])
        self.assertEqual(unlisted, [])
        _, unlisted, _ = self.judged("in_peak", [1.5, 1.2, 1.3, 1.4, 1.501])
        self.assertEqual(unlisted, [("in_peak", "ff_1v26", "in_peak_v")])

    def test_jitter_floor_just_past_its_limit_fails(self):
        _, unlisted, _ = self.judged("jitter_floor", [0.2, 0.01, 0.05, 0.1, 0.0])
        self.assertEqual(unlisted, [])
        _, unlisted, _ = self.judged("jitter_floor", [0.201, 0.01, 0.05, 0.1, 0.0])
        self.assertEqual(unlisted, [("jitter_floor", "tt", "jitter_floor_ps")])

    def test_two_corners_outside_in_either_order(self):
        for first, second in ((1.5, 2.1), (2.1, 1.5)):
            _, unlisted, _ = self.judged("band", [first, 1.8, 1.8, 1.8, second])
            self.assertEqual(unlisted, [("band", "ff_1v26", "frequency_ghz"), ("band", "tt", "frequency_ghz")])

    def test_listed_miss_passes_and_a_stale_one_fails(self):
        listed = {("band", "tt", "frequency_ghz"), ("in_peak", "tt", "in_peak_v")}
        _, unlisted, stale = self.judged("band", [1.3, 1.8, 1.8, 1.8, 1.8], listed)
        self.assertEqual((unlisted, stale), ([], []))
        _, unlisted, stale = self.judged("band", [1.8] * 5, listed)
        self.assertEqual(stale, [("band", "tt", "frequency_ghz")])

    def test_printed_code_must_be_the_committed_one(self):
        committed = {corner: {"code": code} for corner, code in zip(CORNERS, [13, 63, 15, 11, 7])}
        printed = {corner: float(entry["code"]) for corner, entry in committed.items()}
        self.assertEqual(held.code_changes(printed, committed)[1], [])
        for corner, other in (("tt", 14), ("ff_1v26", 6)):
            self.assertEqual(held.code_changes({**printed, corner: other}, committed)[1], [corner])
        with self.assertRaises(held.HeldError):
            held.code_changes({corner: code for corner, code in printed.items() if corner != "tt"}, committed)

    def test_missing_corner_fails(self):
        with self.assertRaises(held.HeldError):
            held.judge("band", {corner: 1.8 for corner in CORNERS[1:]}, set())

    def write_logs(self, folder, texts):
        for corner, text in texts.items():
            (Path(folder) / corner).mkdir(parents=True)
            (Path(folder) / corner / "command.log").write_text(text)

    def test_command_reads_each_corners_log(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_logs(folder, {corner: "frequency_ghz = 1.8000\n" for corner in CORNERS})
            with mock.patch.object(held.misses, "load", return_value=set()), \
                    contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(held.main(["band", folder]), 0)
                self.assertEqual(held.main(["in_peak", folder]), 2)
                self.assertEqual(held.main(["band", str(Path(folder) / "none")]), 2)

    def test_missing_repeated_or_garbled_logs_fail(self):
        cases = {"missing": None, "repeated": "frequency_ghz = 1.8\nfrequency_ghz = 1.9\n",
                 "garbled": "frequency_ghz = fast\n", "other": "free = 1.8\n", "empty": ""}
        for name, text in cases.items():
            with tempfile.TemporaryDirectory() as folder:
                texts = {corner: "frequency_ghz = 1.8\n" for corner in CORNERS}
                if text is None:
                    del texts["ss_1v26"]
                else:
                    texts["ss_1v26"] = text
                self.write_logs(folder, texts)
                with self.assertRaises((held.HeldError, spice.SpiceError), msg=name):
                    held.printed(folder, "frequency_ghz")


if __name__ == "__main__":
    unittest.main()
