import tempfile
import unittest
from pathlib import Path

from potlock import misses

ROOT = Path(__file__).resolve().parent.parent
ENTRY = 'check = "accuracy"\ncorner = "tt"\nitem = "frequency"\nreason = "a reason"\n'


def pending_keys():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


class CommittedList(unittest.TestCase):
    def test_every_accepted_miss_stands_in_pending(self):
        keys = pending_keys()
        for check, corner, item in misses.load():
            self.assertIn(f"potlock:miss:{check}:{corner}:{item}", keys)

    def test_every_pending_miss_is_on_the_list(self):
        listed = {f"potlock:miss:{check}:{corner}:{item}" for check, corner, item in misses.load()}
        for key in pending_keys():
            if key.startswith("potlock:miss:"):
                self.assertIn(key, listed)


class BadLists(unittest.TestCase):
    def load(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "misses.toml"
            path.write_text(text)
            return misses.load(path)

    def test_one_entry(self):
        self.assertEqual(self.load("[[miss]]\n" + ENTRY), {("accuracy", "tt", "frequency")})

    def test_missing_file(self):
        with self.assertRaises(misses.MissListError):
            misses.load("no/such/misses.toml")

    def test_not_toml(self):
        with self.assertRaises(misses.MissListError) as caught:
            self.load("[[miss]\ncheck =")
        self.assertRegex(str(caught.exception), r"misses\.toml is not TOML: ")

    def test_entry_that_is_not_a_table(self):
        with self.assertRaises(misses.MissListError) as caught:
            self.load("miss = [1]\n")
        self.assertRegex(str(caught.exception), r"misses\.toml: miss 0 is not a table$")

    def test_miss_that_is_not_a_list(self):
        with self.assertRaises(misses.MissListError) as caught:
            self.load("miss = 1\n")
        self.assertRegex(str(caught.exception), r"misses\.toml: 'miss' must be a list of tables$")

    def test_entry_without_a_reason(self):
        with self.assertRaises(misses.MissListError):
            self.load("[[miss]]\n" + ENTRY.replace('reason = "a reason"\n', ""))

    def test_unknown_key(self):
        with self.assertRaises(misses.MissListError):
            self.load("[[miss]]\n" + ENTRY + "severity = 1\n")


class Judging(unittest.TestCase):
    def test_unlisted_and_stale(self):
        found = {("accuracy", "tt", "frequency"), ("accuracy", "tt", "lit_slope")}
        listed = {("accuracy", "tt", "lit_slope"), ("accuracy", "ff_1v26", "margin_in")}
        self.assertEqual(misses.judge(found, listed),
                         ([("accuracy", "tt", "frequency")], [("accuracy", "ff_1v26", "margin_in")]))

    def test_lines_name_each_miss(self):
        found = misses.lines("spread", [("spread", "tt", "sigma_study")], [("settling", "tt", "settle_vauto")])
        self.assertEqual(found, ["spread: miss spread/tt/sigma_study is not on the list of accepted misses",
                                 "spread: listed miss settling/tt/settle_vauto did not happen; take it off the list"])
