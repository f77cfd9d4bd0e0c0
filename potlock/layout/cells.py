"""One drawing function a cell, each reading the sizing view."""

import klayout.db as kdb

from . import tech
from .canvas import Canvas
from .mos import DOWN, STUB, UP, Stack, device_clearance, snap_up, tap, tap_height

# from a cell's edge to its diffusion; half of it is more than Act.b / 2
MARGIN = 120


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
    unit, dummy = dac_unit(layout, view), dac_dummy(layout, view)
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

    # reset device above the array, drain on in, source on the tail spine
    reset = view.device("reset_stack", "reset")
    stack = Stack("n", reset.w_nm, [reset.l_nm], [UP, UP])
    width = MARGIN + stack.length + MARGIN
    tap(canvas, "n", 0, width, y)
    rails.append((y, width))
    device_y = y + tap_height() + device_clearance("n")
    terms = stack.draw(canvas, MARGIN, device_y)
    top = stub_top(stack, device_y, reset.w_nm)
    source, drain = terms["regions"]
    gate = terms["gates"][0]
    tail_track = snap_up(top + tech.rule("M1.b"))
    canvas.box("Metal1.drawing", source.left, source.bottom, source.right, gate.bottom)
    tail_right = channel.connect(kdb.Box(source.left, source.bottom, source.right, source.top), 0, 0, tail_track)
    channel.track("tail", tail_track, tail_right + tech.rule("Vn.c1"))
    canvas.pin("Metal1", "in", drain.left, drain.bottom, drain.right, top)
    canvas.pin("Metal1", "reset", gate.left, gate.bottom, gate.right, top)

    # vss: every rail out to one Metal1 spine
    vss_left = vss_right - tap_height()
    for rail_y, rail_right in rails:
        canvas.box("Metal1.drawing", vss_left, rail_y, 0, rail_y + tap_height())
    canvas.pin("Metal1", "vss", vss_left, rails[0][0], vss_right, rails[-1][0] + tap_height())
    channel.draw_spines(set(codes) | {"nbias"})
    return canvas
