import json
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as kdb

from potlock import design, netlist
from potlock.layout import __main__ as drawing
from potlock.layout import blocks, tech
from potlock.layout.canvas import new_layout
from potlock.layout.mos import DOWN, UP, Stack, device_clearance

ROOT = Path(__file__).resolve().parent.parent
RAILS = {"vss", "vdd"}
ABOVE_METAL2 = ["Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


def region(layout, cell, name):
    number, datatype = tech.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.cell(cell).begin_shapes_rec(index))


def drawn_devices(layout, cell):
    """(width, length) in nm of each gate, poly over diffusion."""
    gates = (region(layout, cell, "GatPoly.drawing") & region(layout, cell, "Activ.drawing")).merged()
    return sorted((polygon.bbox().height(), polygon.bbox().width()) for polygon in gates.each())


def netlisted_devices(cell, view):
    sizes = []
    for line in netlist.netlist(cell, view).splitlines():
        if line.startswith("X"):
            values = dict(word.split("=") for word in line.split() if "=" in word)
            sizes.append((round(float(values["w"].rstrip("u")) * 1000), round(float(values["l"].rstrip("u")) * 1000)))
    return sorted(sizes)


def labels(layout, cell):
    """Net to the layer of its label."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in layout.cell(cell).shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (info.layer, info.datatype)
    return found


def view_data():
    return json.loads(design.VIEW.read_text())


class Pins(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.view = design.load()
        cls.layouts = {cell: drawing.draw(cell, cls.view) for cell in blocks.CELLS}

    def test_labels_are_the_ports_on_their_layers(self):
        for cell, layout in self.layouts.items():
            found = labels(layout, cell)
            self.assertEqual(set(found), set(netlist.PORTS[cell]), cell)
            for net, layer in found.items():
                wanted = "Metal1.text" if net in RAILS else "Metal2.text"
                self.assertEqual(layer, tech.layer(wanted), f"{cell}: {net}")

    def test_rails_and_tracks_span_the_cell(self):
        for cell, layout in self.layouts.items():
            rails = sorted((polygon.bbox() for polygon in region(layout, cell, "Metal1.pin").each()),
                           key=lambda box: box.bottom)
            self.assertEqual(len(rails), len(set(netlist.PORTS[cell]) & RAILS), cell)
            vss = rails[0]
            self.assertEqual((vss.left, vss.bottom), (0, 0), cell)
            width = vss.right
            tracks = [polygon.bbox() for polygon in region(layout, cell, "Metal2.pin").each()]
            self.assertEqual(len(tracks), len(set(netlist.PORTS[cell]) - RAILS), cell)
            for track in tracks:
                self.assertEqual((track.left, track.right, track.height()), (0, width, tech.rule("Mn.a")), cell)

            # the vdd rail is the top of the cell's metal
            if "vdd" in netlist.PORTS[cell]:
                vdd = rails[-1]
                self.assertEqual((vdd.left, vdd.right), (0, width), cell)
                self.assertEqual(vdd.top, region(layout, cell, "Metal1.drawing").bbox().top, cell)

    def test_track_nets(self):
        for cell, layout in self.layouts.items():
            texts = {}
            index = layout.find_layer(*tech.layer("Metal2.text"))
            for shape in layout.cell(cell).shapes(index).each():
                texts[shape.text_string] = shape.text_pos.y
            for polygon in region(layout, cell, "Metal2.pin").each():
                box = polygon.bbox()
                inside = [net for net, y in texts.items() if box.bottom <= y <= box.top]
                self.assertEqual(len(inside), 1, f"{cell}: {box}")

    def test_nothing_above_metal2(self):
        for cell, layout in self.layouts.items():
            for name in ABOVE_METAL2:
                self.assertTrue(region(layout, cell, f"{name}.drawing").is_empty(), f"{cell}: {name}")

    def test_tiler_and_netlister_agree_device_by_device(self):
        for cell, layout in self.layouts.items():
            drawn, listed = drawn_devices(layout, cell), netlisted_devices(cell, self.view)
            self.assertEqual(len(drawn), len(listed), cell)
            self.assertEqual(drawn, listed, cell)


class Fingers(unittest.TestCase):
    def test_widest_finger_is_the_limit(self):
        self.assertEqual(design.fingers(design.WIDEST_FINGER), [design.WIDEST_FINGER])
        self.assertEqual(design.fingers(design.WIDEST_FINGER + 5), [3335, 3335, 3335])

    def test_equal_fingers_on_the_grid(self):
        self.assertEqual(design.fingers(30000), [10000, 10000, 10000])
        self.assertEqual(design.fingers(4000), [4000])
        for width in (20000, 24000, 30005, 12345):
            parts = design.fingers(width)
            self.assertEqual(sum(parts), width)
            self.assertEqual(len(set(parts)), 1)
            self.assertTrue(all(part % 5 == 0 and part <= design.WIDEST_FINGER for part in parts))

    def test_off_grid_or_empty_width_refused(self):
        for width in (0, -5, 10002):
            with self.assertRaises(ValueError, msg=width):
                design.fingers(width)

    def test_split_capacitor_adds_up(self):
        view = design.load()
        cap = view.device("vauto_cap", "cap")
        layout = drawing.draw("vauto_cap", view)
        drawn, listed = drawn_devices(layout, "vauto_cap"), netlisted_devices("vauto_cap", view)
        self.assertGreater(len(listed), 1)
        self.assertEqual(sum(width for width, _ in listed), cap.w_nm)
        self.assertEqual(sum(width for width, _ in drawn), cap.w_nm)
        self.assertEqual({length for _, length in drawn}, {cap.l_nm})

    def test_fingers_keep_the_capacitor_terminals(self):
        lines = netlist.netlist("vauto_cap", design.load()).splitlines()
        self.assertEqual(lines[1].split()[2:], netlist.PORTS["vauto_cap"])
        for line in lines:
            if line.startswith("X"):
                self.assertEqual(line.split()[1:6], ["vss", "vauto", "vss", "vss", "sg13_lv_nmos"])

    def test_other_width_follows_the_view(self):
        data = view_data()
        data["cells"]["vauto_cap"]["cap"]["w"] = 16.0
        view = design.Design(data)
        layout = drawing.draw("vauto_cap", view)
        self.assertEqual(drawn_devices(layout, "vauto_cap"), [(8000, 4000), (8000, 4000)])
        self.assertEqual(netlisted_devices("vauto_cap", view), [(8000, 4000), (8000, 4000)])


class BadViews(unittest.TestCase):
    def test_missing_device_fails_on_the_command_line(self):
        data = view_data()
        del data["cells"]["bias"]["load"]
        with tempfile.TemporaryDirectory() as folder:
            view, output = Path(folder) / "view.json", Path(folder) / "bias.gds"
            view.write_text(json.dumps(data))
            result = subprocess.run([sys.executable, "-m", "potlock.layout", "bias", str(output), "--view", str(view)],
                                    cwd=ROOT, capture_output=True, text=True)
            self.assertFalse(output.exists())
        self.assertEqual(result.returncode, 1)
        self.assertIn("bias.load is missing", result.stderr)
        self.assertNotIn("Traceback", result.stderr)

    def test_garbled_entries_refused(self):
        for cell, name, key, value in (("charge_pump", "psource", "w", "wide"), ("vauto_cap", "cap", "model", "nokit"),
                                       ("bias", "ndiode", "l", None), ("charge_pump", "nswitch", "w", 1.0021)):
            data = view_data()
            data["cells"][cell][name][key] = value
            with self.assertRaises(design.DesignError, msg=f"{cell}.{name}.{key}"):
                drawing.draw(cell, design.Design(data))

    def test_width_below_a_contact_fails_to_draw(self):
        data = view_data()
        data["cells"]["bias"]["ndiode"]["w"] = 0.295
        with self.assertRaises(ValueError):
            drawing.draw("bias", design.Design(data))
        data["cells"]["bias"]["ndiode"]["w"] = 0.3
        drawing.draw("bias", design.Design(data))


class Wiring(unittest.TestCase):
    def test_spacing_just_under_the_rule(self):
        space = tech.rule("M1.b")
        for gap, faults in ((space - 5, 1), (space, 0)):
            boxes = [(kdb.Box(0, 0, 220, 1000), "a"), (kdb.Box(220 + gap, 0, 440 + gap, 1000), "b")]
            for order in (boxes, boxes[::-1]):
                self.assertEqual(len(blocks.spacing_faults(order, space)), faults, gap)

    def test_same_net_may_touch(self):
        boxes = [(kdb.Box(0, 0, 220, 1000), "a"), (kdb.Box(100, 500, 600, 700), "a")]
        self.assertEqual(blocks.spacing_faults(boxes, tech.rule("M1.b")), [])

    def crossing(self, nmos_net, pmos_net):
        block = blocks.Block(new_layout(), "crossing", ["low", "high"])
        nmos = block.add("n", Stack("n", 500, [130], [DOWN, UP]))
        pmos = block.add("p", Stack("p", 500, [130], [DOWN, UP]))
        block.draw()
        block.tie(nmos, ["vss", nmos_net], ["low"])
        block.tie(pmos, ["vdd", pmos_net], ["high"])
        return block.finish()

    def test_stubs_crossing_between_tracks_refused(self):
        self.crossing("low", "high")
        with self.assertRaises(ValueError):
            self.crossing("high", "low")

    def test_latch_up_distance_just_past_the_rule(self):
        for kind, rule in (("n", "LU.b"), ("p", "LU.a")):
            widest = tech.rule(rule) - device_clearance(kind)
            for width, fails in ((widest, False), (widest + 5, True)):
                for tall_first in (True, False):
                    block = blocks.Block(new_layout(), "tall", ["out"])
                    widths = [width, 500] if tall_first else [500, width]
                    for size in widths:
                        block.add(kind, Stack(kind, size, [130], [DOWN, UP]))
                    if kind == "p":
                        block.add("n", Stack("n", 500, [130], [DOWN, UP]))
                    if fails:
                        with self.assertRaises(ValueError, msg=(rule, tall_first)):
                            block.draw()
                    else:
                        block.draw()

    def test_narrow_region_cannot_reach_a_track(self):
        block = blocks.Block(new_layout(), "narrow", ["out"])
        placed = block.add("n", Stack("n", 500, [130], [DOWN, DOWN]))
        block.draw()
        with self.assertRaises(ValueError):
            block.tie(placed, ["vss", "out"], ["out"])

    def test_tracks_clear_the_taller_device_in_either_order(self):
        for switch, source in ((1.0, 2.0), (2.0, 1.0), (4.0, 1.0)):
            data = view_data()
            pump = data["cells"]["charge_pump"]
            pump["nswitch"]["w"], pump["nsource"]["w"] = switch, source
            pump["pswitch"]["w"], pump["psource"]["w"] = source, switch
            layout = drawing.draw("charge_pump", design.Design(data))
            tracks = region(layout, "charge_pump", "Metal2.pin").bbox()
            space = tech.rule("M1.b")
            band = kdb.Region(kdb.Box(tracks.left, tracks.bottom - space, tracks.right, tracks.top + space))
            self.assertTrue((region(layout, "charge_pump", "GatPoly.drawing") & band).is_empty(), (switch, source))


if __name__ == "__main__":
    unittest.main()
