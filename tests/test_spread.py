import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO
from pathlib import Path
from unittest import mock

import numpy as np

from potlock.benches import spread


def write_runs(folder, offsets, nominal=-0.1, extra=None, code=13):
    """A delay bench folder as signoff leaves it: the nominal run and one folder a sample."""
    folder = Path(folder)
    if nominal is not None:
        (folder / "tt").mkdir(parents=True)
        (folder / "tt" / "command.log").write_text(f"pulse_to_edge_ps = {nominal}\ndac_code = 13\n")
    for seed, offset in enumerate(offsets, 1):
        run = folder / f"tt_sample_{seed}"
        run.mkdir(parents=True)
        lines = [] if offset is None else [f"pulse_to_edge_ps = {offset}"]
        lines += [f"dac_code = {code}", f"trip_margin_mv = {10 * seed}", f"vauto_v = {0.5 + seed / 1000}",
                  "trip_mv = 600"]
        (run / "command.log").write_text("\n".join(lines + (extra or [])) + "\n")
    return folder


def set_with_ends(low, high, count=40):
    """count values whose mean less and plus three sigma are low and high."""
    base = np.resize([-1.0, 1.0], count)
    base = base / np.std(base, ddof=1)
    return list((low + high) / 2 + base * (high - low) / 6)


class Spread(unittest.TestCase):
    def test_mean_and_sigma_with_the_n_minus_one_divisor(self):
        found = spread.spread([1.0, 2.0, 3.0, 6.0])
        self.assertAlmostEqual(found.mean, 3.0)
        self.assertAlmostEqual(found.sigma, (14 / 3) ** 0.5)
        self.assertAlmostEqual(found.high - found.low, 6 * found.sigma)

    def test_sets_just_inside_and_outside_15_ps_on_each_side(self):
        # the ends that the log prints; signoff holds them to the row
        for low, high in ((-14.99, 14.99), (-15.01, 10.0), (-10.0, 15.01), (-2.0, 14.99)):
            with self.subTest(low=low, high=high):
                found = spread.spread(set_with_ends(low, high))
                self.assertAlmostEqual(found.low, low, places=9)
                self.assertAlmostEqual(found.high, high, places=9)

    def test_order_of_the_samples_does_not_matter(self):
        values = [3.0, -7.5, 1.25, 12.0]
        self.assertEqual(spread.spread(values), spread.spread(values[::-1]))

    def test_two_samples_give_a_sigma(self):
        found = spread.spread([1.0, 3.0])
        self.assertAlmostEqual(found.mean, 2.0)
        self.assertAlmostEqual(found.sigma, 2 ** 0.5)

    def test_one_sample_gives_no_sigma(self):
        with self.assertRaises(spread.SpreadError):
            spread.spread([1.0])


class Nominal(unittest.TestCase):
    def test_stale_just_past_the_bound_on_each_side(self):
        for nominal, failing in ((0.4, False), (0.5, False), (0.6, True), (-0.5, False), (-0.6, True)):
            with self.subTest(nominal=nominal):
                self.assertEqual(bool(spread.stale(nominal)), failing)


class Samples(unittest.TestCase):
    def test_specification_asks_for_40(self):
        self.assertEqual(spread.sample_count(), 40)

    def test_missing_or_garbled_specification_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "limits.toml"
            with self.assertRaises(spread.SpreadError):
                spread.sample_count(path)
            for text in ("[[spec]\n", '[[spec]]\nname = "delay_spread"\n',
                         '[[spec]]\nname = "delay_spread"\nsamples = "40"\n',
                         '[[spec]]\nname = "delay_spread"\nsamples = 1\n'):
                with self.subTest(text=text):
                    path.write_text(text)
                    with self.assertRaises(spread.SpreadError):
                        spread.sample_count(path)

    def test_every_sample_in_seed_order(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, [1.5, -2.0, 0.25])
            found = spread.samples(folder, 3, (spread.FIGURE, "trip_margin_mv"))
            self.assertEqual([entry[spread.FIGURE] for entry in found], [1.5, -2.0, 0.25])
            self.assertEqual([entry["trip_margin_mv"] for entry in found], [10, 20, 30])

    def test_missing_failed_or_garbled_sample_fails(self):
        cases = {"missing folder": ([1.0, 2.0], 3), "no figure": ([1.0, None, 2.0], 3)}
        for name, (offsets, count) in cases.items():
            with self.subTest(case=name), tempfile.TemporaryDirectory() as folder:
                write_runs(folder, offsets)
                with self.assertRaises(spread.SpreadError):
                    spread.samples(folder, count)
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, ["2.5x"])
            with self.assertRaises(spread.SpreadError):
                spread.samples(folder, 1)
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, [2.5], extra=["pulse_to_edge_ps = 3.5"])
            with self.assertRaisesRegex(spread.SpreadError, "2 times"):
                spread.samples(folder, 1)


class Codes(unittest.TestCase):
    def test_every_run_at_the_committed_code(self):
        found = [{"dac_code": 13}, {"dac_code": 13}]
        self.assertEqual(spread.code_changes(found, 13, 13), [])
        self.assertEqual(len(spread.code_changes([{"dac_code": 13}, {"dac_code": 12}], 13, 13)), 1)
        self.assertEqual(len(spread.code_changes([{"dac_code": 12}, {"dac_code": 13}], 13, 13)), 1)
        self.assertIn("nominal", spread.code_changes(found, 14, 13)[0])

    def test_committed_code_of_tt(self):
        self.assertEqual(spread.committed_code(), spread.codes.load()["tt"]["code"])
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "codes.json"
            path.write_text('{"corners": {"ff_1v26": {"code": 7, "vauto": 0.7, "run": "search"}}}')
            with self.assertRaisesRegex(spread.SpreadError, "tt"):
                spread.committed_code(path)


class Command(unittest.TestCase):
    def run_main(self, folder):
        out, err = StringIO(), StringIO()
        with mock.patch.object(spread, "sample_count", return_value=3), \
                mock.patch.object(spread, "committed_code", return_value=13), redirect_stdout(out), \
                redirect_stderr(err):
            status = spread.main([str(folder)])
        return status, out.getvalue(), err.getvalue()

    def test_offset_and_sigma_printed_apart(self):
        with tempfile.TemporaryDirectory() as folder:
            status, out, _ = self.run_main(write_runs(folder, [1.0, 2.0, 6.0], nominal=0.4))
        self.assertEqual(status, 0)
        self.assertIn("mean offset +3.000 ps, sigma 2.646 ps", out)
        self.assertIn("at -4.937 ps and +10.937 ps", out)

    def test_stale_nominal_fails(self):
        for nominal in (0.6, -0.6):
            with self.subTest(nominal=nominal), tempfile.TemporaryDirectory() as folder:
                status, out, _ = self.run_main(write_runs(folder, [1.0, 2.0, 6.0], nominal=nominal))
                self.assertEqual(status, 1)
                self.assertIn("stale", out)

    def test_sample_at_another_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, out, _ = self.run_main(write_runs(folder, [1.0, 2.0, 6.0], nominal=0.1, code=12))
        self.assertEqual(status, 1)
        self.assertIn("sample 1 ran at code 12, not the committed 13", out)

    def test_missing_nominal_or_sample_is_not_judged(self):
        for offsets, nominal in (([1.0, 2.0, 6.0], None), ([1.0, 2.0], 0.1)):
            with self.subTest(offsets=offsets, nominal=nominal), tempfile.TemporaryDirectory() as folder:
                status, out, err = self.run_main(write_runs(folder, offsets, nominal=nominal))
                self.assertEqual(status, 2)
                self.assertIn("not judged", out)
                self.assertIn("cannot read", err)


if __name__ == "__main__":
    unittest.main()
