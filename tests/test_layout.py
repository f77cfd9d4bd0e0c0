import json
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import klayout.db as kdb

from potlock import design, netlist
from potlock.layout import __main__ as drawing
from potlock.layout import cells, tech
from potlock.layout.mos import DOWN, UP, Stack

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


class LayerTable(unittest.TestCase):
    def test_kit_layers(self):
        self.assertEqual(tech.layer("Activ.drawing"), (1, 0))
        self.assertEqual(tech.layer("Metal1.pin"), (8, 2))
        self.assertEqual(tech.layer("Metal1.text"), (8, 25))

    def test_case_table(self):
        self.assertEqual(tech.layer("Metal1.pin", CASES / "layers.lyp"), (8, 2))
        with self.assertRaises(tech.KitError):
            tech.layer("Unnumbered.drawing", CASES / "layers.lyp")

    def test_unknown_layer(self):
        with self.assertRaises(tech.KitError):
            tech.layer("Nolayer.drawing")

    def test_missing_and_empty_tables(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = Path(folder) / "empty.lyp"
            empty.write_text("<layer-properties></layer-properties>")
            for path in (Path(folder) / "none.lyp", empty):
                with self.assertRaises(tech.KitError):
                    tech.layer("Activ.drawing", path)

    def test_kit_not_installed(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "nokit").mkdir()
            with mock.patch.dict(os.environ, {"PDK_ROOT": folder}):
                with self.assertRaises(tech.KitError):
                    tech.kit_root()


class Rules(unittest.TestCase):
    def test_kit_values_in_nm(self):
        self.assertEqual(tech.rule("Cnt.a"), 160)
        self.assertEqual(tech.rule("Cnt.b"), 180)
        self.assertEqual(tech.area_rule("M1.d"), 90000)

    def test_case_table(self):
        self.assertEqual(tech.rule("Cnt.a", CASES / "rules.json"), 160)
        for name in ("No.rule", "Odd.x", "Bad.y"):
            with self.assertRaises(tech.KitError, msg=name):
                tech.rule(name, CASES / "rules.json")

    def test_missing_table(self):
        with self.assertRaises(tech.KitError):
            tech.rule("Cnt.a", CASES / "none.json")


class Devices(unittest.TestCase):
    def test_narrowest_contacted_width(self):
        Stack("n", 300, [130], [DOWN, UP])
        with self.assertRaises(ValueError):
            Stack("n", 295, [130], [DOWN, UP])

    def test_end_regions_contacted(self):
        with self.assertRaises(ValueError):
            Stack("n", 500, [130, 130], [None, None, UP])
        with self.assertRaises(ValueError):
            Stack("n", 500, [130], [UP, None, UP])
        with self.assertRaises(ValueError):
            Stack("x", 500, [130], [UP, UP])

    def test_gates_keep_poly_space(self):
        stack = Stack("n", 300, [130, 500], [UP, None, DOWN])
        (_, first_end), (second_start, _) = stack.gates
        self.assertGreaterEqual(second_start - first_end, tech.rule("Gat.b"))

    def test_nwell_covers_boxes_in_either_order(self):
        boxes = [(kdb.Box(0, 0, 1000, 500), 310), (kdb.Box(-200, 900, 800, 1200), 240)]
        shapes = []
        for order in (boxes, boxes[::-1]):
            layout = drawing.new_layout()
            canvas = cells.Canvas(layout, "well")
            cells.nwell(canvas, order)
            shapes.append(canvas.bbox())
        self.assertEqual(shapes[0], shapes[1])
        self.assertEqual(shapes[0], kdb.Box(-440, -310, 1310, 1440))


# inner nets of the macro that benches probe, and tail, which the guard-ring check must see named
PROBED = {"n1", "reset", "out_b", "vauto", "tail"}


def labels(layout, cell_name):
    cell = layout.cell(cell_name)
    found = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.add(shape.text_string)
    return found


class Cells(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.view = design.load()
        cls.layouts = {cell: drawing.draw(cell, cls.view) for cell in drawing.DRAWN}

    def test_labels_are_the_netlist_ports(self):
        for cell, layout in self.layouts.items():
            inner = PROBED if cell == "clock_receiver" else set()
            self.assertEqual(labels(layout, cell), set(netlist.PORTS[cell]) | inner, cell)

    def test_macro_pins_on_its_edge(self):
        layout = self.layouts["clock_receiver"]
        top = layout.cell("clock_receiver")
        edge = top.bbox()
        pins = {}
        for metal in ("Metal2", "Metal3"):
            index = layout.layer(*tech.layer(f"{metal}.pin"))
            texts = [shape for shape in top.shapes(layout.layer(*tech.layer(f"{metal}.text"))).each()]
            for shape in top.shapes(index).each():
                box = shape.bbox()
                for text in texts:
                    if box.contains(text.text_pos):
                        pins.setdefault(text.text_string, []).append(box)
        for port in netlist.PORTS["clock_receiver"]:
            self.assertIn(port, pins)
            touching = [box for box in pins[port] if box.left == edge.left or box.right == edge.right
                        or box.bottom == edge.bottom or box.top == edge.top]
            self.assertTrue(touching, f"{port} has no pin on the macro's edge")

    def test_reset_device_moved_to_the_front_end(self):
        for cell, gates in (("reset_stack", 80), ("front_end", 5)):
            layout = self.layouts[cell]
            poly = kdb.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*tech.layer("GatPoly.drawing"))))
            diffusion = kdb.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*tech.layer("Activ.drawing"))))
            self.assertEqual(len(list((poly & diffusion).merged().each())), gates, cell)

    def test_on_drawing_grid(self):
        for cell, layout in self.layouts.items():
            for index in layout.layer_indexes():
                for shape in layout.cell(cell).begin_shapes_rec(index).each():
                    box = shape.shape().bbox().transformed(shape.trans())
                    for value in (box.left, box.bottom, box.right, box.top):
                        self.assertEqual(value % 5, 0, f"{cell}: {box}")

    def test_dac_rows(self):
        rows = cells.dac_rows(self.view)
        self.assertEqual([len(row) for row in rows], [8, 8, 8, 8])
        self.assertEqual(rows[0][0], 5)
        self.assertEqual(sorted(bit for row in rows for bit in row).count(0), 1)

    def test_reset_stack_tiles_one_unit_with_dummies_at_row_ends(self):
        layout = self.layouts["reset_stack"]
        top = layout.cell("reset_stack")
        placed = {}
        for instance in top.each_inst():
            name = layout.cell(instance.cell_index).name
            placed.setdefault(name, []).append((instance.trans.disp.y, instance.trans.disp.x))
        self.assertEqual(len(placed["dac_unit"]), 32)
        self.assertEqual(len(placed["dac_dummy"]), 8)
        for row_y in {y for y, _ in placed["dac_unit"]}:
            units = sorted(x for y, x in placed["dac_unit"] if y == row_y)
            dummies = sorted(x for y, x in placed["dac_dummy"] if y == row_y)
            self.assertEqual(len(dummies), 2)
            self.assertLess(dummies[0], units[0])
            self.assertGreater(dummies[1], units[-1])

    def test_front_end_draws_narrow_and_wide_precharges(self):
        # a precharge shorter than INV1 ends above INV1's gate pad; its stubs must run down past the pad
        for width in (0.5, 1.0, 4.0):
            data = json.loads(design.VIEW.read_text())
            for name in ("switch", "source"):
                data["cells"]["precharge"][name]["w"] = width
            layout = drawing.draw("front_end", design.Design(data))
            self.assertIn("in", labels(layout, "front_end"), width)

    def test_unequal_lengths_refused(self):
        data = json.loads(design.VIEW.read_text())
        data["cells"]["inverter"]["p"]["l"] = 0.15
        with self.assertRaises(ValueError):
            drawing.draw("inverter", design.Design(data))

    def test_unknown_cell_refused(self):
        with self.assertRaises(KeyError):
            drawing.draw("nocell", self.view)


class CommandLine(unittest.TestCase):
    def test_garbled_view_fails_clearly(self):
        with tempfile.TemporaryDirectory() as folder:
            view = Path(folder) / "view.json"
            view.write_text('{"kit": "ihp-sg13g2", "cells": {}}')
            result = subprocess.run([sys.executable, "-m", "potlock.layout", "inverter", str(Path(folder) / "x.gds"),
                                     "--view", str(view)], cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("potlock.layout:", result.stderr)
        self.assertNotIn("Traceback", result.stderr)


if __name__ == "__main__":
    unittest.main()
