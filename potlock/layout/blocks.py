"""The bias, charge pump and vauto capacitor, each port but the rails on a Metal2 track across the cell."""

import klayout.db as kdb

from .. import design
from . import tech
from .canvas import Canvas
from .cells import MARGIN, nwell
from .mos import DOWN, STUB, UP, Stack, device_clearance, snap_up, tap, tap_height

CELLS = ("bias", "charge_pump", "vauto_cap")

RAILS = {"n": "vss", "p": "vdd"}

# farthest diffusion from its tap rail, NMOS and PMOS
LATCH_UP = {"n": "LU.b", "p": "LU.a"}


def spacing_faults(metal, space):
    """Pairs of Metal1 boxes on different nets that are closer than space."""
    faults = []
    for index, (first, net) in enumerate(metal):
        grown = first.enlarged(kdb.Vector(space, space))
        for second, other in metal[index + 1:]:
            if net != other and grown.overlaps(second):
                faults.append((net, first, other, second))
    return faults


class Placed:
    def __init__(self, kind, stack, x):
        self.kind, self.stack, self.x = kind, stack, x
        self.regions, self.gates = [], []


class Block:
    """NMOS over the vss rail, PMOS under the vdd rail and the port tracks between the two rows.

    Every Metal1 shape is drawn with its net, so that draw time can refuse a
    short or a spacing fault that a changed view would bring.
    """

    def __init__(self, layout, name, tracks):
        self.canvas = Canvas(layout, name)
        self.nets = list(tracks)
        self.rows = {"n": [], "p": []}
        self.metal = []
        self.landings = {net: [] for net in self.nets}
        self.track_y = {}

    def add(self, kind, stack, x=None):
        row = self.rows[kind]
        if x is None:
            x = row[-1].x + row[-1].stack.length + tech.rule("Act.b") if row else MARGIN
        placed = Placed(kind, stack, x)
        row.append(placed)
        return placed

    @staticmethod
    def pitch():
        """Track pitch, at which a Metal1 landing from below on one track clears a landing from above on the next."""
        via = tech.rule("V1.a") + 2 * tech.rule("V1.c1")
        return snap_up(max(tech.rule("Mn.a") + tech.rule("Mn.b"), via + tech.rule("M1.b")))

    def draw(self):
        canvas = self.canvas
        nmos, pmos = self.rows["n"], self.rows["p"]
        if not nmos:
            raise ValueError(f"{canvas.cell.name} has no NMOS row above its vss rail")
        for placed in nmos + pmos:
            rule = LATCH_UP[placed.kind]
            if device_clearance(placed.kind) + placed.stack.width > tech.rule(rule):
                raise ValueError(f"{canvas.cell.name}: a {placed.stack.width} nm wide device reaches past {rule} "
                                 "from its rail. Split it into fingers.")
        self.width = max(placed.x + placed.stack.length for placed in nmos + pmos) + MARGIN
        self.vss = tap(canvas, "n", 0, self.width, 0)
        self.metal.append((self.vss, "vss"))

        # NMOS on one baseline, the tracks above the highest pad
        bottom = tap_height() + device_clearance("n")
        pad_reach = Stack.pad_gap() + tech.rule("Cnt.a") + tech.rule("M1.c1")
        nmos_top = bottom + max(placed.stack.width for placed in nmos) + pad_reach
        enclose = (tech.rule("Mn.a") - tech.rule("V1.a")) // 2
        first = snap_up(nmos_top + tech.rule("M1.b") + tech.rule("V1.c1") - enclose)
        for index, net in enumerate(self.nets):
            self.track_y[net] = first + index * self.pitch()
        landing_top = max(self.track_y.values()) + enclose + tech.rule("V1.a") + tech.rule("V1.c1")
        for placed in nmos:
            self._draw(placed, bottom)

        if not pmos:
            return

        # PMOS hung from one top line, the lowest pad clear of the landings
        tallest = max(placed.stack.width for placed in pmos)
        top = snap_up(landing_top + tech.rule("M1.b") + pad_reach + tallest)
        for placed in pmos:
            self._draw(placed, top - placed.stack.width, mirror=True)
        self.vdd = tap(canvas, "p", 0, self.width, top + device_clearance("p"))
        self.metal.append((self.vdd, "vdd"))
        wells = [(kdb.Box(placed.x, top - placed.stack.width, placed.x + placed.stack.length, top),
                  tech.rule("NW.c")) for placed in pmos]
        nwell(canvas, wells + [(self.vdd, tech.rule("NW.e"))])

    def _draw(self, placed, y, mirror=False):
        terminals = placed.stack.draw(self.canvas, placed.x, y, mirror=mirror)
        placed.regions, placed.gates = terminals["regions"], terminals["gates"]

    def tie(self, placed, regions, gates):
        """Give each terminal its net: the row's rail, a track, or an inner net wired by the cell."""
        if len(regions) != len(placed.regions) or len(gates) != len(placed.gates):
            raise ValueError(f"{self.canvas.cell.name}: nets do not match the stack's terminals")
        for box, net in zip(placed.regions + placed.gates, regions + gates):
            if box is None:
                continue
            self.metal.append((box, net))
            if net == RAILS[placed.kind]:
                self._to_rail(box, net)
            elif net in self.track_y:
                self._land(box, net)

    def _to_rail(self, box, net):
        if net == "vss":
            self.wire(net, box.left, self.vss.top, box.right, box.bottom)
        else:
            self.wire(net, box.left, box.top, box.right, self.vdd.bottom)

    def _land(self, stub, net):
        if stub.width() < STUB:
            raise ValueError(f"{self.canvas.cell.name}: a {stub.width()} nm terminal cannot take a Via1 to {net}. "
                             "Draw its region UP.")
        bottom = self.track_y[net] + (tech.rule("Mn.a") - tech.rule("V1.a")) // 2
        low, high = bottom - tech.rule("V1.c1"), bottom + tech.rule("V1.a") + tech.rule("V1.c1")
        self.wire(net, stub.left, min(stub.bottom, low), stub.right, max(stub.top, high))
        self.landings[net].append((stub.left, stub.right))

    def wire(self, net, x1, y1, x2, y2):
        box = self.canvas.box("Metal1.drawing", x1, y1, x2, y2)
        self.metal.append((box, net))
        return box

    def bridge(self, kind, left, right, net):
        """Join two region stripes of neighbouring stacks by a bar across the diffusion gap, near the rail."""
        low, high = max(left.bottom, right.bottom), min(left.top, right.top)
        height = tech.rule("Cnt.a") + 2 * tech.rule("M1.c1")
        if high - low < height:
            raise ValueError(f"{self.canvas.cell.name}: no room to join {net}")
        start = low if kind == "n" else high - height
        self.wire(net, left.left, start, right.right, start + height)

    def finish(self):
        size, space = tech.rule("V1.a"), tech.rule("V1.b")
        enclose = (tech.rule("Mn.a") - size) // 2
        for net in self.nets:
            y = self.track_y[net]
            if not self.landings[net]:
                raise ValueError(f"{self.canvas.cell.name}: track {net} has no terminal")

            # stubs too close for a Via1 each share their neighbour's, joined by a bar
            groups = []
            for left, right in sorted(self.landings[net]):
                centre = (left + right) // 2
                if groups and centre - groups[-1][0] < size + space:
                    groups[-1][2] = max(groups[-1][2], right)
                else:
                    groups.append([centre, left, right])
            for centre, left, right in groups:
                if right - left > STUB:
                    self.wire(net, left, y + enclose - tech.rule("V1.c1"), right,
                              y + enclose + size + tech.rule("V1.c1"))
                self.canvas.box("Via1.drawing", centre - size // 2, y + enclose, centre + size // 2, y + enclose + size)
            self.canvas.pin("Metal2", net, 0, y, self.width, y + tech.rule("Mn.a"))

        self.canvas.pin("Metal1", "vss", self.vss.left, self.vss.bottom, self.vss.right, self.vss.top)
        if self.rows["p"]:
            self.canvas.pin("Metal1", "vdd", self.vdd.left, self.vdd.bottom, self.vdd.right, self.vdd.top)

        faults = spacing_faults(self.metal, tech.rule("M1.b"))
        if faults:
            net, first, other, second = faults[0]
            raise ValueError(f"{self.canvas.cell.name}: Metal1 of {net} at {first} lies within M1.b "
                             f"of {other} at {second}")
        return self.canvas


def bias(layout, view):
    stacks = {}
    for name in ("load", "ndiode", "nmirror", "pdiode"):
        device = view.device("bias", name)
        stacks[name] = Stack(device.kind, device.w_nm, [device.l_nm], [DOWN, UP])
    block = Block(layout, "bias", ["nbias", "pbias"])

    # the load's gate drops to vss along the left edge, so the NMOS row starts right of that wire
    wire = MARGIN
    ndiode = block.add("n", stacks["ndiode"], x=wire + STUB + tech.rule("M1.b"))
    nmirror = block.add("n", stacks["nmirror"])
    load = block.add("p", stacks["load"])
    pdiode = block.add("p", stacks["pdiode"])
    block.draw()

    block.tie(ndiode, ["vss", "nbias"], ["nbias"])
    block.tie(nmirror, ["vss", "pbias"], ["nbias"])
    block.tie(load, ["vdd", "nbias"], ["vss"])
    block.tie(pdiode, ["vdd", "pbias"], ["pbias"])
    pad = load.gates[0]
    block.wire("vss", wire, block.vss.top, wire + STUB, pad.top)
    block.wire("vss", wire, pad.bottom, pad.right, pad.top)
    return block.finish()


def charge_pump(layout, view):
    pswitch, psource = view.device("charge_pump", "pswitch"), view.device("charge_pump", "psource")
    nswitch, nsource = view.device("charge_pump", "nswitch"), view.device("charge_pump", "nsource")
    block = Block(layout, "charge_pump", ["nbias", "pbias", "out_b", "vauto"])

    # from each rail the switch on out_b, then the source with its drain on vauto
    rows = []
    for kind, switch, source in (("n", nswitch, nsource), ("p", pswitch, psource)):
        rows.append((block.add(kind, Stack(kind, switch.w_nm, [switch.l_nm], [DOWN, DOWN])),
                     block.add(kind, Stack(kind, source.w_nm, [source.l_nm], [DOWN, UP]))))
    block.draw()

    for (switch, source), kind, middle, gate in zip(rows, "np", ("nmid", "pmid"), ("nbias", "pbias")):
        block.tie(switch, [RAILS[kind], middle], ["out_b"])
        block.tie(source, [middle, "vauto"], [gate])
        block.bridge(kind, switch.regions[1], source.regions[0], middle)
    return block.finish()


def vauto_cap(layout, view):
    cap = view.device("vauto_cap", "cap")
    widths = design.fingers(cap.w_nm)
    block = Block(layout, "vauto_cap", ["vauto"])
    stack = block.add("n", Stack("n", widths[0], [cap.l_nm] * len(widths), [DOWN] * (len(widths) + 1)))
    block.draw()
    block.tie(stack, ["vss"] * (len(widths) + 1), ["vauto"] * len(widths))
    return block.finish()
