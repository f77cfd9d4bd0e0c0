"""One drawing function a cell, each reading the sizing view."""

import klayout.db as kdb

from . import ring, tech
from .canvas import Canvas
from .mos import DOWN, GRID, STUB, UP, Stack, device_clearance, snap_up, tap, tap_height

# from a cell's edge to its diffusion; half of it is more than Act.b / 2
MARGIN = 120

_drawn = {}


def once(layout, view, draw):
    """A subcell drawn once a layout, with the canvas that keeps its ports."""
    key = (id(layout), draw.__name__)
    if key not in _drawn or _drawn[key].layout is not layout:
        _drawn[key] = draw(layout, view)
    return _drawn[key]


def nwell(canvas, boxes):
    """NWell around PMOS diffusion and well taps, each with its own enclosure."""
    canvas.box("NWell.drawing",
               min(box.left - grow for box, grow in boxes), min(box.bottom - grow for box, grow in boxes),
               max(box.right + grow for box, grow in boxes), max(box.top + grow for box, grow in boxes))


def stub_top(stack, diffusion_y, width):
    """Top of a cell whose Metal1 stubs rise from the pad contacts, each at least of area M1.d."""
    bottom = diffusion_y + width + stack.pad_gap() - tech.rule("M1.c1")
    endcap = bottom + tech.rule("M1.c1") + tech.rule("Cnt.a") + tech.rule("M1.c1")
    return snap_up(max(endcap, bottom + -(-tech.area_rule("M1.d") // STUB)))


def inverter(layout, view):
    n, p = view.device("inverter", "n"), view.device("inverter", "p")
    if n.l_nm != p.l_nm:
        raise ValueError("the inverter's NMOS and PMOS share one gate and need equal lengths")
    canvas = Canvas(layout, "inverter")
    nstack = Stack("n", n.w_nm, [n.l_nm], [DOWN, UP])
    pstack = Stack("p", p.w_nm, [p.l_nm], [DOWN, UP])
    width = MARGIN + max(nstack.length, pstack.length) + MARGIN
    rail = tap_height()

    # substrate tap and NMOS
    vss = tap(canvas, "n", 0, width, 0)
    ny = rail + device_clearance("n")
    nterm = nstack.draw(canvas, MARGIN, ny)

    # PMOS above, its gate running down into the NMOS pad
    py = ny + n.w_nm + tech.rule("NW.c") + tech.rule("NW.d")
    pterm = pstack.draw(canvas, MARGIN, py, mirror=True, pads=False)
    start, end = pstack.gates[0]
    canvas.box("GatPoly.drawing", MARGIN + start, ny + n.w_nm, MARGIN + end, py)

    # well tap and NWell
    ty = py + p.w_nm + device_clearance("p")
    vdd = tap(canvas, "p", 0, width, ty)
    nwell(canvas, [(kdb.Box(MARGIN, py, MARGIN + pstack.length, py + p.w_nm), tech.rule("NW.c")),
                   (vdd, tech.rule("NW.e"))])

    # sources to the rails
    nsource, ndrain = nterm["regions"]
    psource, pdrain = pterm["regions"]
    canvas.box("Metal1.drawing", nsource.left, vss.top, nsource.right, nsource.bottom)
    canvas.box("Metal1.drawing", psource.left, psource.top, psource.right, vdd.bottom)

    # ports
    gate = nterm["gates"][0]
    canvas.pin("Metal1", "in", 0, gate.bottom, gate.right, gate.top)
    canvas.pin("Metal1", "out", ndrain.left, ndrain.bottom, ndrain.right, pdrain.top)
    canvas.pin("Metal1", "vss", vss.left, vss.bottom, vss.right, vss.top)
    canvas.pin("Metal1", "vdd", vdd.left, vdd.bottom, vdd.right, vdd.top)
    return canvas


class SeriesCell:
    """Two gates in series over one diffusion, with a tap rail below.

    The first region's stub and both gate pads rise to the cell's top edge;
    the last region drops to the rail.
    """

    def __init__(self, kind, width, first, second):
        self.kind = kind
        self.stack = Stack(kind, width, [first, second], [UP, None, DOWN])
        self.width = MARGIN + self.stack.length + MARGIN
        self.diffusion_y = tap_height() + device_clearance(kind)
        self.height = stub_top(self.stack, self.diffusion_y, width)

    def draw(self, canvas):
        rail = tap(canvas, self.kind, 0, self.width, 0)
        terms = self.stack.draw(canvas, MARGIN, self.diffusion_y)
        if self.kind == "p":
            nwell(canvas, [(kdb.Box(MARGIN, self.diffusion_y, MARGIN + self.stack.length,
                                    self.diffusion_y + self.stack.width), tech.rule("NW.c")),
                           (rail, tech.rule("NW.e"))])
        first, _, last = terms["regions"]
        canvas.box("Metal1.drawing", last.left, rail.top, last.right, last.bottom)
        stubs = [first, *terms["gates"]]
        for stub in stubs:
            canvas.box("Metal1.drawing", stub.left, stub.bottom, stub.right, self.height)
        return rail, [kdb.Box(stub.left, stub.bottom, stub.right, self.height) for stub in stubs]


def dac_geometry(view):
    switch, source = view.device("dac_unit", "switch"), view.device("dac_unit", "source")
    if switch.w_nm != source.w_nm:
        raise ValueError("the DAC unit's switch and source share one diffusion and need equal widths")
    return SeriesCell("n", switch.w_nm, switch.l_nm, source.l_nm)


def dac_unit(layout, view):
    canvas = Canvas(layout, "dac_unit")
    rail, (top, code, bias) = dac_geometry(view).draw(canvas)
    canvas.pin("Metal1", "vss", rail.left, rail.bottom, rail.right, rail.top)
    for net, stub in (("top", top), ("code", code), ("bias", bias)):
        canvas.pin("Metal1", net, stub.left, stub.bottom, stub.right, stub.top)
    return canvas


def dac_dummy(layout, view):
    canvas = Canvas(layout, "dac_dummy")
    geometry = dac_geometry(view)
    rail, (top, code, bias) = geometry.draw(canvas)

    # every terminal to vss: the first region down to the rail, the stubs joined at the top
    canvas.box("Metal1.drawing", top.left, rail.top, top.right, top.bottom)
    canvas.box("Metal1.drawing", top.left, code.bottom, bias.right, geometry.height)
    canvas.pin("Metal1", "vss", rail.left, rail.bottom, rail.right, rail.top)
    return canvas


def precharge(layout, view):
    switch, source = view.device("precharge", "switch"), view.device("precharge", "source")
    if switch.w_nm != source.w_nm:
        raise ValueError("the precharge switch and source share one diffusion and need equal widths")

    # from in: the source gated by vauto, then the switch gated by reset, then vdd
    canvas = Canvas(layout, "precharge")
    rail, (node, vauto, reset) = SeriesCell("p", switch.w_nm, source.l_nm, switch.l_nm).draw(canvas)
    canvas.pin("Metal1", "vdd", rail.left, rail.bottom, rail.right, rail.top)
    for net, stub in (("in", node), ("vauto", vauto), ("reset", reset)):
        canvas.pin("Metal1", net, stub.left, stub.bottom, stub.right, stub.top)
    return canvas



class Channel:
    """Metal2 tracks over rows of cells, each tied by a Via2 to its net's Metal3 spine left of the array."""

    def __init__(self, canvas, spines):
        self.canvas = canvas
        self.spines = spines
        self.reach = {net: [] for net in spines}

    def connect(self, stub, x, y, track):
        """Raise the stub of a cell placed at (x, y) to a track and put a Via1 on it; returns the via's right edge."""
        size = tech.rule("V1.a")
        enclose = (tech.rule("Mn.a") - size) // 2
        centre = x + (stub.left + stub.right) // 2
        self.canvas.box("Metal1.drawing", x + stub.left, y + stub.bottom, x + stub.right,
                        track + enclose + size + tech.rule("V1.c1"))
        self.canvas.box("Via1.drawing", centre - size // 2, track + enclose, centre + size // 2, track + enclose + size)
        return centre + size // 2

    def track(self, net, y, right):
        """A track from the net's spine to x = right, with its Via2 on the spine."""
        width, size = tech.rule("Mn.a"), tech.rule("Vn.a")
        enclose = (width - size) // 2
        spine = self.spines[net]
        self.canvas.box("Metal2.drawing", spine + enclose - tech.rule("Vn.c1"), y, right, y + width)
        self.canvas.box("Via2.drawing", spine + enclose, y + enclose, spine + enclose + size, y + enclose + size)
        self.reach[net].append(y)

    def draw_spines(self, pins):
        """Metal3 spines over every track of their net, none shorter than Mn.d allows."""
        width, endcap = tech.rule("Mn.a"), tech.rule("Vn.c1")
        shortest = snap_up(-(-tech.area_rule("Mn.d") // width))
        for net, x in self.spines.items():
            if not self.reach[net]:
                raise ValueError(f"spine {net} has no track")
            low, high = min(self.reach[net]) - endcap, max(self.reach[net]) + width + endcap
            high = max(high, low + shortest)
            if net in pins:
                self.canvas.pin("Metal3", net, x, low, x + width, high)
            else:
                self.canvas.box("Metal3.drawing", x, low, x + width, high)


def dac_rows(view):
    """Bits of the units, MSB first, cut into rows."""
    order = [bit for bit in reversed(range(len(view.weights))) for _ in range(view.weights[bit])]
    per_row = view.units_per_row
    return [order[start:start + per_row] for start in range(0, len(order), per_row)]


def reset_stack(layout, view):
    unit, dummy = once(layout, view, dac_unit), once(layout, view, dac_dummy)
    geometry = dac_geometry(view)
    pitch = geometry.width
    canvas = Canvas(layout, "reset_stack")
    codes = [f"code{bit}" for bit in range(len(view.weights))]
    via_top = (tech.rule("Mn.a") + tech.rule("V1.a")) // 2 + tech.rule("V1.c1")

    # Metal3 spines left of the array, nearest first, and the vss spine beyond them
    spine_pitch = tech.rule("Mn.a") + tech.rule("Mn.b")
    spines = {net: -spine_pitch * (index + 1) for index, net in enumerate(["tail", "nbias", *reversed(codes)])}
    channel = Channel(canvas, spines)
    vss_right = min(spines.values()) - tech.rule("Mn.b")
    rails = []

    # the lowest track lies over the gate stubs, its Via1 an endcap above their lower ends
    first_track = unit.ports["code"].bottom + tech.rule("V1.c1") - (tech.rule("Mn.a") - tech.rule("V1.a")) // 2

    # rows of units, a dummy at each end
    y = 0
    for row in dac_rows(view):
        canvas.place(dummy.cell, 0, y)
        for slot in range(len(row)):
            canvas.place(unit.cell, (slot + 1) * pitch, y)
        canvas.place(dummy.cell, (len(row) + 1) * pitch, y)
        rails.append((y, (len(row) + 2) * pitch))

        nets = ["nbias", "tail", *[f"code{bit}" for bit in sorted(set(row), reverse=True)]]
        tracks = {net: snap_up(y + first_track + index * spine_pitch) for index, net in enumerate(nets)}
        right = dict.fromkeys(nets, 0)
        for slot, bit in enumerate(row):
            x = (slot + 1) * pitch
            for port, net in (("top", "tail"), ("code", f"code{bit}"), ("bias", "nbias")):
                right[net] = max(right[net], channel.connect(unit.ports[port], x, y, tracks[net]))
        for net in nets:
            channel.track(net, tracks[net], right[net] + tech.rule("Vn.c1"))
        y = snap_up(max(tracks.values()) + via_top + tech.rule("M1.b"))

    # vss: every rail out to one Metal1 spine
    vss_left = vss_right - tap_height()
    for rail_y, rail_right in rails:
        canvas.box("Metal1.drawing", vss_left, rail_y, 0, rail_y + tap_height())
    canvas.pin("Metal1", "vss", vss_left, rails[0][0], vss_right, rails[-1][0] + tap_height())
    channel.draw_spines(set(codes) | {"nbias", "tail"})
    return canvas


class Vias:
    """Via stacks and Metal2/Metal3 wires of one canvas, centred on given points."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.width = tech.rule("Mn.a")
        self.size = tech.rule("V1.a")

    def via(self, lower, x, y, lower_along="y", upper_along="x"):
        """A via from Metal<lower> up at centre (x, y); each landing has its endcaps along the axis named."""
        half = self.size // 2
        cut = "Via1" if lower == 1 else f"Via{lower}"
        self.canvas.box(f"{cut}.drawing", x - half, y - half, x + half, y + half)
        for metal, along in ((lower, lower_along), (lower + 1, upper_along)):
            if metal == 1:
                side, endcap = (STUB - self.size) // 2, tech.rule("V1.c1")
            else:
                side, endcap = (self.width - self.size) // 2, tech.rule("Vn.c1")
            grow_x, grow_y = (endcap, side) if along == "x" else (side, endcap)
            self.canvas.box(f"Metal{metal}.drawing", x - half - grow_x, y - half - grow_y,
                            x + half + grow_x, y + half + grow_y)

    def wire(self, metal, x1, y1, x2, y2):
        """A straight wire of the least width between two via centres."""
        half = self.width // 2
        return self.canvas.box(f"Metal{metal}.drawing", min(x1, x2) - half, min(y1, y2) - half,
                               max(x1, x2) + half, max(y1, y2) + half)


def front_end(layout, view):
    """INV1, the precharge cell and the reset NMOS, every terminal on in, inside one guard ring."""
    inv, pre = once(layout, view, inverter), once(layout, view, precharge)
    canvas = Canvas(layout, "front_end")
    vias = Vias(canvas)
    inv_width, pre_width = inv.ports["vss"].right, pre.ports["vdd"].right
    rail_top = inv.ports["vdd"].top
    if inv.ports["vdd"].height() != pre.ports["vdd"].height():
        raise ValueError("the inverter's and the precharge's vdd rails must be equally high to be shared")

    # INV1 turned so that its input faces the precharge; the precharge upside down, rail on INV1's vdd rail
    inv_trans = canvas.place(inv.cell, inv_width, 0, turn=kdb.Trans.M90)
    inv_well = inv.extent("NWell.drawing").transformed(inv_trans)
    pre_well = pre.extent("NWell.drawing")
    inv_implant = inv.extent("pSD.drawing").transformed(inv_trans)
    nmos_right = inv_width - MARGIN
    pre_x = snap_up(max(nmos_right + tech.rule("NW.d") - pre_well.left, inv_width + tech.rule("NW.f") - pre_well.left,
                        inv_implant.right + tech.rule("pSD.b") - pre.extent("pSD.drawing").left))
    pre_trans = canvas.place(pre.cell, pre_x, rail_top, mirror=True)
    pre_well = pre_well.transformed(pre_trans)

    # one NWell across the gap, and the vdd rail through it
    if pre_well.left > inv_well.right:
        canvas.box("NWell.drawing", inv_well.right, inv_well.bottom, pre_well.left, inv_well.top)
    rail = inv.ports["vdd"].transformed(inv_trans)
    canvas.box("Metal1.drawing", rail.right, rail.bottom, pre_x, rail.top)

    # in: INV1's gate pad straight across to the precharge's in stub
    gate_pin = inv.ports["in"].transformed(inv_trans)
    node = pre.ports["in"].transformed(pre_trans)
    if gate_pin.top > node.top:
        raise ValueError("INV1's gate pad lies above the precharge's in stub")
    canvas.box("Metal1.drawing", gate_pin.left, gate_pin.bottom, node.right, gate_pin.top)

    # a narrow precharge ends above INV1's gate pad, so its stubs run down past the pad
    vauto_stub = pre.ports["vauto"].transformed(pre_trans)
    reset_stub = pre.ports["reset"].transformed(pre_trans)
    stub_end = min(node.bottom, gate_pin.bottom)
    for stub in (node, vauto_stub, reset_stub):
        if stub.bottom > stub_end:
            canvas.box("Metal1.drawing", stub.left, stub_end, stub.right, stub.bottom + GRID)

    # tracks below the precharge: vauto on its stub's end, reset lower, tail and in lower still
    half = vias.size // 2
    vauto_y = stub_end + tech.rule("V1.c1") + half
    reset_y = vauto_y - snap_up(vias.size + 2 * tech.rule("V1.c1") + tech.rule("M1.b"))
    tail_y = reset_y - snap_up(vias.size + 2 * tech.rule("V1.c1") + tech.rule("M1.b"))

    # reset NMOS under the precharge, its drain under the in stub
    reset = view.device("front_end", "reset")
    stack = Stack("n", reset.w_nm, [reset.l_nm], [UP, UP])
    pad_top = stack.pad_extent() - tech.rule("Cnt.d") + tech.rule("M1.c1")
    device_y = tail_y - half - tech.rule("V1.c1") - tech.rule("M1.b") - reset.w_nm - pad_top
    tap_y = device_y - device_clearance("n") - tap_height()
    device_x = pre_x + MARGIN
    tap_left = 0
    tap_right = device_x + stack.length + MARGIN
    terms = stack.draw(canvas, device_x, device_y)
    drain, source = terms["regions"]
    gate = terms["gates"][0]
    tap(canvas, "n", tap_left, tap_right, tap_y)
    canvas.box("Metal1.drawing", drain.left, drain.bottom, drain.right, stub_end)
    if abs((drain.left + drain.right) - (node.left + node.right)) > 2 * GRID:
        raise ValueError("the reset NMOS's drain does not lie under the precharge's in stub")

    # stubs to their tracks
    reset_x = (reset_stub.left + reset_stub.right) // 2
    gate_x = (gate.left + gate.right) // 2
    source_x = (source.left + source.right) // 2
    node_x = (node.left + node.right) // 2
    canvas.box("Metal1.drawing", reset_stub.left, reset_y - half - tech.rule("V1.c1"), reset_stub.right, stub_end)
    canvas.box("Metal1.drawing", gate.left, gate.bottom, gate.right, reset_y + half + tech.rule("V1.c1"))
    canvas.box("Metal1.drawing", source.left, source.bottom, source.right, tail_y + half + tech.rule("V1.c1"))
    vias.via(1, (vauto_stub.left + vauto_stub.right) // 2, vauto_y)
    vias.via(1, reset_x, reset_y)
    vias.via(1, gate_x, reset_y)
    vias.via(1, node_x, tail_y)

    # tail's Metal2 pad between its two vias, hung below so that it clears the reset track by Mn.b
    vias.via(1, source_x, tail_y)
    vias.via(2, source_x, tail_y, lower_along="x", upper_along="y")
    pad = snap_up(-(-tech.area_rule("Mn.d") // (vias.size + 2 * tech.rule("Vn.c1"))))
    canvas.box("Metal2.drawing", source_x - half - tech.rule("Vn.c1"), tail_y + half + tech.rule("Vn.c") - pad,
               source_x + half + tech.rule("Vn.c1"), tail_y + half + tech.rule("Vn.c"))

    # ring around all of it, INV1's vss rail and the tap joined to its left side
    contents = canvas.bbox()
    clear = ring.clearance()
    inside = (contents.left - clear, contents.bottom - clear, contents.right + clear, contents.top + clear)
    guard = ring.guard_ring(layout, *inside)
    canvas.place(guard.cell, 0, 0)
    band = ring.width()
    outer = kdb.Box(inside[0] - band, inside[1] - band, inside[2] + band, inside[3] + band)
    vss_rail = inv.ports["vss"].transformed(inv_trans)
    canvas.box("Metal1.drawing", inside[0], vss_rail.bottom, vss_rail.left, vss_rail.top)
    canvas.box("Metal1.drawing", inside[0], tap_y, tap_left, tap_y + tap_height())

    # exits: in to the left, vauto and reset to the right, n1 and vdd up, tail down on Metal3
    reach = snap_up(band + 2 * tech.rule("Mn.b"))
    left, right = outer.left - reach, outer.right + reach
    top, bottom = outer.top + reach, outer.bottom - reach
    out = inv.ports["out"].transformed(inv_trans)
    out_x, out_y = (out.left + out.right) // 2, out.top - half - tech.rule("V1.c1")
    vias.via(1, out_x, out_y)
    vdd_x = pre_x + pre_width - MARGIN - tech.rule("Mn.a")
    vdd_y = (rail.bottom + rail.top) // 2
    vias.via(1, vdd_x, vdd_y)
    exits = [("in", 2, node_x, tail_y, left, tail_y), ("vauto", 2, (vauto_stub.left + vauto_stub.right) // 2,
                                                      vauto_y, right, vauto_y),
             ("reset", 2, min(gate_x, reset_x), reset_y, right, reset_y), ("n1", 2, out_x, out_y, out_x, top),
             ("vdd", 2, vdd_x, vdd_y, vdd_x, top), ("tail", 3, source_x, tail_y, source_x, bottom)]
    for net, metal, x1, y1, x2, y2 in exits:
        wire = vias.wire(metal, x1, y1, x2, y2)
        canvas.pin(f"Metal{metal}", net, *edge_pin(wire, x2, y2, vias.width))
    canvas.pin("Metal1", "vss", outer.left, outer.bottom, outer.right, inside[1])
    canvas.outer = outer
    return canvas


def edge_pin(wire, x, y, width):
    """The last square of a wire, at its end point (x, y)."""
    half = width // 2
    return (max(wire.left, x - half), max(wire.bottom, y - half), min(wire.right, x + half), min(wire.top, y + half))
