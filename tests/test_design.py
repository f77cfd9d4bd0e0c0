import copy
import json
import tempfile
import unittest
from pathlib import Path

from potlock import design


def committed():
    return json.loads(design.VIEW.read_text())


class CommittedView(unittest.TestCase):
    def test_loads(self):
        view = design.load()
        self.assertEqual(view.weights, [1, 1, 2, 4, 8, 16])
        self.assertEqual(view.device("inverter", "p").model, "sg13_lv_pmos")

    def test_says_it_is_written_by_the_sizing(self):
        self.assertIn("python -m potlock size", committed()["about"])


class GarbledView(unittest.TestCase):
    def load(self, data):
        return design.Design(data, "test view")

    def changed(self, change):
        data = copy.deepcopy(committed())
        change(data)
        return data

    def assertRejected(self, change, words):
        with self.assertRaises(design.DesignError) as caught:
            self.load(self.changed(change))
        self.assertIn(words, str(caught.exception))

    def test_missing_file(self):
        with self.assertRaises(design.DesignError) as caught:
            design.load("no/such/view.json")
        self.assertIn("cannot read", str(caught.exception))

    def test_not_json(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "view.json"
            path.write_text('{"cells": {"inverter": ')
            with self.assertRaises(design.DesignError) as caught:
                design.load(path)
        self.assertIn("not JSON", str(caught.exception))

    def test_other_kit(self):
        self.assertRejected(lambda d: d.update(kit="nokit"), "kit is 'nokit'")

    def test_missing_cell(self):
        self.assertRejected(lambda d: d["cells"].pop("precharge"), "missing")

    def test_missing_device(self):
        self.assertRejected(lambda d: d["cells"]["dac_unit"].pop("source"), "dac_unit.source is missing")

    def test_wrong_model(self):
        self.assertRejected(lambda d: d["cells"]["inverter"]["n"].update(model="sg13_lv_pmos"), "expected sg13_lv_nmos")

    def test_unknown_key(self):
        self.assertRejected(lambda d: d["cells"]["inverter"]["n"].update(nf=2), "unknown keys")

    def test_width_text(self):
        self.assertRejected(lambda d: d["cells"]["inverter"]["n"].update(w="0.5"), "not a number")

    def test_width_at_and_below_least(self):
        self.load(self.changed(lambda d: d["cells"]["inverter"]["n"].update(w=0.15)))
        self.assertRejected(lambda d: d["cells"]["inverter"]["n"].update(w=0.145), "below the least")

    def test_length_at_and_below_least(self):
        self.load(self.changed(lambda d: d["cells"]["inverter"]["n"].update(l=0.13)))
        self.assertRejected(lambda d: d["cells"]["inverter"]["n"].update(l=0.125), "below the least")

    def test_off_grid(self):
        self.load(self.changed(lambda d: d["cells"]["precharge"]["source"].update(l=0.265)))
        self.assertRejected(lambda d: d["cells"]["precharge"]["source"].update(l=0.263), "drawing grid")

    def test_weights(self):
        self.assertRejected(lambda d: d["cells"]["reset_stack"].update(weights=[1, 2, 4, 8, 16]), "6 branch weights")
        self.assertRejected(lambda d: d["cells"]["reset_stack"].update(weights=[1, 1, 2, 4, 8, 0]), "weights[5]")
        self.assertRejected(lambda d: d["cells"]["reset_stack"].update(weights=[1, 1, 2, 4, 8, 1.5]), "weights[5]")
        self.assertRejected(lambda d: d["cells"]["reset_stack"].update(weights=[True, 1, 2, 4, 8, 16]), "weights[0]")

    def test_units_per_row(self):
        self.load(self.changed(lambda d: d["cells"]["reset_stack"].update(units_per_row=1)))
        self.assertRejected(lambda d: d["cells"]["reset_stack"].update(units_per_row=0), "units_per_row")


if __name__ == "__main__":
    unittest.main()
