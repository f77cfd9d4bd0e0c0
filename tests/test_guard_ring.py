import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as kdb

from potlock.checks import guard_ring
from potlock.layout import tech

ROOT = Path(__file__).resolve().parent.parent

# the ring's inside and width, nm
INSIDE = (0, 0, 4000, 3000)
WIDTH = 300

# one grid step
STEP = 5


class Drawing:
    def __init__(self, name="clock_receiver", layout=None):
        if layout is None:
            layout = kdb.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*tech.layer(f"{layer}.drawing"))
        self.cell.shapes(index).insert(kdb.Box(x1, y1, x2, y2))

    def label(self, metal, text, x, y):
        index = self.layout.layer(*tech.layer(f"{metal}.text"))
        self.cell.shapes(index).insert(kdb.Text(text, kdb.Trans(x, y)))

    def place(self, child, x=0, y=0):
        self.cell.insert(kdb.CellInstArray(child.cell.cell_index(), kdb.Trans(x, y)))

    def write(self, folder, name="layout.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


def ring(drawing, net="vss", inside=INSIDE, gap=None, bare=None, metal_gap=None, unimplanted=None):
    """A ring around inside; gap, bare, metal_gap and unimplanted each name one side."""
    x1, y1, x2, y2 = inside
    sides = {"bottom": (x1 - WIDTH, y1 - WIDTH, x2 + WIDTH, y1), "top": (x1 - WIDTH, y2, x2 + WIDTH, y2 + WIDTH),
             "left": (x1 - WIDTH, y1 - WIDTH, x1, y2 + WIDTH), "right": (x2, y1 - WIDTH, x2 + WIDTH, y2 + WIDTH)}
    size, enclose = 160, 70
    for side, (a, b, c, d) in sides.items():
        vertical = side in ("left", "right")
        middle = (b + d) // 2 if vertical else (a + c) // 2
        if side == gap:
            split(drawing, "Activ", vertical, (a, b, c, d), middle)
        else:
            drawing.box("Activ", a, b, c, d)
        if side == metal_gap:
            split(drawing, "Metal1", vertical, (a, b, c, d), middle)
        else:
            drawing.box("Metal1", a, b, c, d)
        if side != unimplanted:
            drawing.box("pSD", a - 50, b - 50, c + 50, d + 50)

        # contacts clear of the corners and of a gap at the side's middle
        if side == bare:
            continue
        start, stop = (y1, y2) if vertical else (x1, x2)
        for position in range(start + 300, stop - 300, 700 if vertical else 1000):
            if position <= middle + STEP and position + size >= middle:
                continue
            if vertical:
                drawing.box("Cont", a + enclose, position, a + enclose + size, position + size)
            else:
                drawing.box("Cont", position, b + enclose, position + size, b + enclose + size)
    drawing.label("Metal1", net, (x1 + x2) // 2, y1 - WIDTH // 2)


def split(drawing, layer, vertical, box, middle):
    a, b, c, d = box
    if vertical:
        drawing.box(layer, a, b, c, middle)
        drawing.box(layer, a, middle + STEP, c, d)
    else:
        drawing.box(layer, a, b, middle, d)
        drawing.box(layer, middle + STEP, b, c, d)


def nmos(drawing, x, y):
    """An NMOS with its diffusion's lower left at (x, y); the Metal1 of source, drain and gate pad."""
    drawing.box("Activ", x, y, x + 1000, y + 500)
    drawing.box("GatPoly", x + 430, y - 200, x + 560, y + 700)
    drawing.box("GatPoly", x + 400, y + 700, x + 660, y + 960)
    for cx, cy in ((x + 100, y + 170), (x + 730, y + 170), (x + 450, y + 750)):
        drawing.box("Cont", cx, cy, cx + 160, cy + 160)
    metal = {"source": (x + 50, y + 100, x + 310, y + 400), "drain": (x + 680, y + 100, x + 940, y + 400),
             "gate": (x + 400, y + 700, x + 660, y + 960)}
    for box in metal.values():
        drawing.box("Metal1", *box)
    return metal


def centre(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


def front_end(drawing, label="in"):
    """The NMOS inside the ring, source to the ring's left side, drain labelled."""
    metal = nmos(drawing, 1000, 1000)
    drawing.box("Metal1", INSIDE[0], 1100, 1310, 1400)
    if label:
        drawing.label("Metal1", label, *centre(metal["drain"]))
    return metal


def second_gate(drawing, metal, x):
    """A second NMOS at x, its gate joined to the first one's drain on Metal2."""
    other = nmos(drawing, x, 1000)
    drain, gate = metal["drain"], other["gate"]
    for box in (drain, gate):
        cx, cy = centre(box)
        drawing.box("Via1", cx - 95, cy - 95, cx + 95, cy + 95)
    drawing.box("Metal2", drain[0], drain[1], drain[2], gate[3])
    drawing.box("Metal2", min(drain[0], gate[0]), gate[1], max(drain[2], gate[2]), gate[3])
    return other


def run(path, *options):
    """Exit code, and the report with the error messages ahead of its last line."""
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = guard_ring.main([str(path), *options])
    lines = output.getvalue().splitlines()
    return code, "\n".join(lines[:-1] + errors.getvalue().splitlines() + lines[-1:])


class Check(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def verdict(self, drawing, *options):
        code, text = run(drawing.write(self.folder.name), *options)
        last = text.strip().splitlines()[-1]
        self.assertEqual(last, "guard_ring: PASS" if code == 0 else "guard_ring: FAIL", text)
        return code, text

    def assertPasses(self, drawing, *options):
        code, text = self.verdict(drawing, *options)
        self.assertEqual(code, 0, text)
        return text

    def assertFails(self, drawing, *options):
        code, text = self.verdict(drawing, *options)
        self.assertNotEqual(code, 0, text)
        return text


class Ring(Check):
    def test_nmos_drain_inside_ring_on_vss(self):
        drawing = Drawing()
        ring(drawing)
        front_end(drawing)
        text = self.assertPasses(drawing)
        self.assertIn("terminals on in: 1 (1 NMOS source or drain)", text)
        self.assertIn("ring (-0.300, -0.300; 4.300, 3.300) um", text)
        self.assertIn("contacts along the sides: 4, 4, 4, 4", text)
        self.assertIn("nets over the inside: in, vss, 1 unlabelled inner node", text)

    def test_gap_of_one_grid_step(self):
        drawing = Drawing()
        ring(drawing, gap="right")
        front_end(drawing)
        self.assertIn("no closed ring", self.assertFails(drawing))

    def test_ring_on_vdd(self):
        drawing = Drawing()
        ring(drawing, net="vdd")
        front_end(drawing)
        self.assertIn("no Metal1 on vss", self.assertFails(drawing))

    def test_side_without_contacts(self):
        drawing = Drawing()
        ring(drawing, bare="top")
        front_end(drawing)
        text = self.assertFails(drawing)
        self.assertIn("no contact along the side", text)
        self.assertIn("contacts along the sides: 4, 0, 4, 4", text)

    def test_contacts_in_corners_only(self):
        drawing = Drawing()
        ring(drawing, bare="top")
        for x in (INSIDE[0] - WIDTH + 70, INSIDE[2] + 70):
            drawing.box("Cont", x, INSIDE[3] + 70, x + 160, INSIDE[3] + 230)
        front_end(drawing)
        self.assertIn("no contact along the side", self.assertFails(drawing))

    def test_metal1_gap_of_one_grid_step(self):
        drawing = Drawing()
        ring(drawing, metal_gap="top")
        front_end(drawing)
        self.assertIn("no Metal1 on vss over (2.000, 3.000; 2.005, 3.300) um", self.assertFails(drawing))

    def test_side_without_psd(self):
        drawing = Drawing()
        ring(drawing, unimplanted="left")
        front_end(drawing)
        self.assertIn("no closed ring", self.assertFails(drawing))

    def test_side_in_nwell(self):
        drawing = Drawing()
        ring(drawing)
        drawing.box("NWell", INSIDE[2] - 100, -500, INSIDE[2] + 500, 3500)
        front_end(drawing)
        self.assertIn("no closed ring", self.assertFails(drawing))

    def test_ring_and_devices_in_subcells(self):
        drawing = Drawing()
        ring_cell = Drawing("guard_ring", drawing.layout)
        ring(ring_cell)
        cell = Drawing("front_end", drawing.layout)
        metal = front_end(cell)
        drawing.place(ring_cell)
        drawing.place(cell)
        drawing.label("Metal1", "in", *centre(metal["drain"]))
        drawing.label("Metal1", "vss", 2000, -150)
        self.assertPasses(drawing)

    def test_outer_ring_with_other_nets_inside(self):
        drawing = Drawing()
        ring(drawing)
        ring(drawing, inside=(-2000, -2000, 7000, 5000))
        front_end(drawing)
        drawing.box("Metal2", -1500, 4000, 6000, 4200)
        drawing.label("Metal2", "out", -1400, 4100)
        text = self.assertPasses(drawing)
        self.assertIn("inside (0.000, 0.000; 4.000, 3.000) um", text)

    def test_inner_ring_reported_when_both_fail(self):
        drawing = Drawing()
        ring(drawing, bare="top")
        ring(drawing, inside=(-2000, -2000, 7000, 5000))
        front_end(drawing)
        drawing.box("Metal2", -1500, 4000, 6000, 4200)
        drawing.label("Metal2", "out", -1400, 4100)
        text = self.assertFails(drawing)
        self.assertIn("inside (0.000, 0.000; 4.000, 3.000) um", text)
        self.assertIn("no contact along the side", text)

    def test_sound_outer_ring_around_broken_inner_one(self):
        drawing = Drawing()
        ring(drawing, bare="top")
        ring(drawing, inside=(-2000, -2000, 7000, 5000))
        front_end(drawing)
        self.assertIn("inside (-2.000, -2.000; 7.000, 5.000) um", self.assertPasses(drawing))

    def test_other_cell(self):
        drawing = Drawing("front_end")
        ring(drawing)
        front_end(drawing)
        self.assertFails(drawing)
        self.assertPasses(drawing, "--cell", "front_end")


class Terminals(Check):
    def test_gate_just_outside(self):
        drawing = Drawing()
        ring(drawing)
        metal = front_end(drawing)
        second_gate(drawing, metal, INSIDE[2] + WIDTH + STEP)
        text = self.assertFails(drawing)
        self.assertIn("terminals on in: 2 (1 NMOS gate, 1 NMOS source or drain)", text)
        self.assertIn("NMOS gate at (4.735, 1.000; 4.865, 1.500) um lies outside the ring", text)

    def test_gate_inside_passes(self):
        drawing = Drawing()
        ring(drawing)
        metal = front_end(drawing)
        second_gate(drawing, metal, 2600)
        self.assertIn("(1 NMOS gate, 1 NMOS source or drain)", self.assertPasses(drawing))

    def test_pmos_gate_inside(self):
        drawing = Drawing()
        ring(drawing)
        metal = front_end(drawing)
        second_gate(drawing, metal, 2600)
        drawing.box("NWell", 2400, 600, 3800, 2100)
        drawing.box("pSD", 2500, 700, 3700, 1800)
        self.assertIn("(1 NMOS source or drain, 1 PMOS gate)", self.assertPasses(drawing))

    def test_two_gates_outside_in_both_orders(self):
        left = INSIDE[0] - WIDTH - STEP - 1000
        right = INSIDE[2] + WIDTH + STEP
        for order in ((left, right), (right, left)):
            with self.subTest(order=order):
                drawing = Drawing()
                ring(drawing)
                metal = front_end(drawing)
                for x in order:
                    second_gate(drawing, metal, x)
                text = self.assertFails(drawing)
                self.assertIn("terminals on in: 3", text)
                self.assertIn("NMOS gate at (-0.875, 1.000; -0.745, 1.500) um lies outside", text)
                self.assertIn("NMOS gate at (4.735, 1.000; 4.865, 1.500) um lies outside", text)

    def test_source_just_outside(self):
        drawing = Drawing()
        ring(drawing)
        metal = front_end(drawing)
        source = nmos(drawing, INSIDE[2] + WIDTH + STEP, 1000)["source"]
        for box in (metal["drain"], source):
            cx, cy = centre(box)
            drawing.box("Via1", cx - 95, cy - 95, cx + 95, cy + 95)
        drawing.box("Metal2", metal["drain"][0], 1100, source[2], 1400)
        text = self.assertFails(drawing)
        self.assertIn("terminals on in: 2 (2 NMOS source or drain)", text)
        self.assertIn("NMOS source or drain at (4.305, 1.000; 4.735, 1.500) um lies outside the ring", text)

    def test_no_terminal_on_in(self):
        drawing = Drawing()
        ring(drawing)
        front_end(drawing, label=None)
        drawing.box("Metal1", 3000, 2000, 3300, 2300)
        drawing.label("Metal1", "in", 3150, 2150)
        self.assertIn("no device terminal on in", self.assertFails(drawing))

    def test_in_shorted_to_vss(self):
        drawing = Drawing()
        ring(drawing)
        metal = front_end(drawing)
        drawing.label("Metal1", "vss", *centre(metal["drain"]))
        self.assertIn("net in is shorted to vss", self.assertFails(drawing))


class Labels(Check):
    def test_label_missing(self):
        drawing = Drawing()
        ring(drawing)
        front_end(drawing, label=None)
        self.assertIn("no label in in the top cell", self.assertFails(drawing))

    def test_label_over_nothing(self):
        drawing = Drawing()
        ring(drawing)
        front_end(drawing, label=None)
        drawing.label("Metal1", "in", 3000, 2500)
        self.assertIn("labels no Metal1", self.assertFails(drawing))

    def test_second_label_over_nothing(self):
        drawing = Drawing()
        ring(drawing)
        front_end(drawing)
        drawing.label("Metal1", "in", 3000, 2500)
        self.assertIn("label in at (3.000, 2.500) um labels no Metal1", self.assertFails(drawing))

    def test_label_in_subcell_only(self):
        drawing = Drawing()
        ring(drawing)
        cell = Drawing("front_end", drawing.layout)
        front_end(cell)
        drawing.place(cell)
        self.assertIn("no label in in the top cell", self.assertFails(drawing))

    def test_subcell_label_renamed_by_top(self):
        drawing = Drawing()
        ring(drawing)
        front_end(drawing)
        inverter = Drawing("inverter", drawing.layout)
        gate = nmos(inverter, 0, 0)["gate"]
        inverter.label("Metal1", "in", *centre(gate))
        drawing.place(inverter, 6000, 1000)
        x, y = centre(gate)
        drawing.label("Metal1", "n1", x + 6000, y + 1000)
        self.assertPasses(drawing)


class Intruders(Check):
    def wire(self, label, x1=-1000, x2=5000):
        drawing = Drawing()
        ring(drawing)
        front_end(drawing)
        drawing.box("Metal2", x1, 2000, x2, 2200)
        if label:
            drawing.label("Metal2", label, x1 + 100, 2100)
        return drawing

    def test_out_on_metal2(self):
        self.assertIn("out runs over the inside", self.assertFails(self.wire("out")))

    def test_allowed_net_on_metal2(self):
        self.assertIn("nets over the inside: in, n1, vss", self.assertPasses(self.wire("n1")))

    def test_unlabelled_wire_reaching_out(self):
        text = self.assertFails(self.wire(None))
        self.assertIn("an unlabelled net reaching out to (-1.000, 2.000; 5.000, 2.200) um", text)

    def test_unlabelled_wire_just_reaching_out(self):
        self.assertIn("an unlabelled net reaching out", self.assertFails(self.wire(None, 500, INSIDE[2] + STEP)))

    def test_unlabelled_wire_inside(self):
        text = self.assertPasses(self.wire(None, 500, INSIDE[2]))
        self.assertIn("2 unlabelled inner nodes", text)


class Input(unittest.TestCase):
    def test_missing_gds(self):
        with tempfile.TemporaryDirectory() as folder:
            code, text = run(Path(folder) / "none.gds")
        self.assertNotEqual(code, 0)
        self.assertIn("no GDS", text)
        self.assertEqual(text.strip().splitlines()[-1], "guard_ring: FAIL")

    def test_garbled_gds(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.gds"
            drawing = Drawing()
            ring(drawing)
            front_end(drawing)
            whole = drawing.write(folder, "whole.gds").read_bytes()
            path.write_bytes(whole[:len(whole) // 2] + b"\x13\x37" * 64)
            code, text = run(path)
        self.assertNotEqual(code, 0)
        self.assertIn("cannot read", text)

    def test_not_a_gds(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "text.gds"
            path.write_text("clock_receiver\n")
            code, text = run(path)
        self.assertNotEqual(code, 0)

    def test_missing_top_cell(self):
        with tempfile.TemporaryDirectory() as folder:
            drawing = Drawing("inverter")
            ring(drawing)
            code, text = run(drawing.write(folder))
        self.assertNotEqual(code, 0)
        self.assertIn("has no cell clock_receiver", text)

    def test_kit_not_installed(self):
        with tempfile.TemporaryDirectory() as folder:
            drawing = Drawing()
            ring(drawing)
            front_end(drawing)
            path = drawing.write(folder)
            (Path(folder) / "nokit").mkdir()
            result = subprocess.run([sys.executable, "-m", "potlock.checks.guard_ring", str(path)],
                                    cwd=ROOT, capture_output=True, text=True, timeout=120,
                                    env={**os.environ, "PDK_ROOT": folder})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not found", result.stderr)
        self.assertEqual(result.stdout.strip().splitlines()[-1], "guard_ring: FAIL")

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.gds"
            path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
            result = subprocess.run([sys.executable, "-m", "potlock.checks.guard_ring", str(path)],
                                    cwd=ROOT, capture_output=True, text=True, timeout=120)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip().splitlines()[-1], "guard_ring: FAIL")


if __name__ == "__main__":
    unittest.main()
