import re
import tempfile
import unittest

import numpy as np

from potlock.benches import pulses

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"": 1.0, "p": 1e-12, "n": 1e-9, "m": 1e-3, "u": 1e-6, "f": 1e-15}


def value(word):
    match = re.fullmatch(rf"({NUMBER})([pnmuf]?)", word)
    if not match:
        raise ValueError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SCALE[match.group(2)]


def train(text):
    """The repeating shape's points, its repeat time and the VCCS gain, read from a pulse file."""
    shape = re.search(r"^Vshape shape 0 PWL\(([^)]*)\) r=(\S+)$", text, re.MULTILINE)
    gain = re.search(r"^Gphoto 0 in shape 0 (\S+)$", text, re.MULTILINE)
    if not shape or not gain:
        raise ValueError("no Vshape PWL or Gphoto line")
    words = [value(word) for word in shape.group(1).split()]
    points = np.array(words).reshape(-1, 2)
    return points[:, 0], points[:, 1], value(shape.group(2)), value(gain.group(1))


def charge_per_period(text, samples=200001):
    times, levels, repeat, gain = train(text)
    period = times[-1] - repeat
    grid = np.linspace(repeat, times[-1], samples)
    return np.trapezoid(gain * np.interp(grid, times, levels), grid), period


class Files(unittest.TestCase):
    def test_committed_files_equal_fresh_ones(self):
        with tempfile.TemporaryDirectory() as folder:
            written = pulses.write(folder)
            self.assertEqual(len(written), len(pulses.CHARGES_FC))
            for fresh in written:
                committed = pulses.CASES / fresh.name
                self.assertEqual(committed.read_bytes(), fresh.read_bytes(), committed.name)

    def test_first_line_names_the_generator(self):
        for charge in pulses.CHARGES_FC:
            first = pulses.path(charge).read_text().splitlines()[0]
            self.assertTrue(first.startswith("* "))
            self.assertIn("python -m potlock.benches.pulses", first)


class Charge(unittest.TestCase):
    def test_ten_femtocoulombs_a_period(self):
        charge, period = charge_per_period(pulses.path(10).read_text())
        self.assertAlmostEqual(period, 500e-12, delta=1e-18)
        self.assertAlmostEqual(charge * 1e15, 10.000, places=3)

    def test_five_femtocoulombs_a_period(self):
        charge, _ = charge_per_period(pulses.path(5).read_text())
        self.assertAlmostEqual(charge * 1e15, 5.000, places=3)

    def test_peak_and_half_max_width(self):
        times, levels, _, gain = train(pulses.path(10).read_text())
        self.assertAlmostEqual(gain * levels.max(), 1e-3)
        grid = np.linspace(0, 40e-12, 40001)
        above = grid[np.interp(grid, times, levels) >= 0.5]
        self.assertAlmostEqual(above[-1] - above[0], 10e-12, delta=2e-15)

    def test_garbled_file_cannot_be_read(self):
        text = pulses.text(10).replace("10p 1", "10q 1")
        with self.assertRaises(ValueError):
            charge_per_period(text)
        with self.assertRaises(ValueError):
            charge_per_period(pulses.text(10).replace("Gphoto", "Iphoto"))


if __name__ == "__main__":
    unittest.main()
