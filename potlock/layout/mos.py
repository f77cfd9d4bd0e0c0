"""Our own MOS geometry: gate strips over one diffusion, taps and contacts."""

from dataclasses import dataclass, field

from . import tech

UP, DOWN = "up", "down"

# width of a Metal1 stub that can take a Via1 (V1.a with V1.c on both sides), on the grid
STUB = 220

# the kit's drawing grid, nm
GRID = 5


def snap(value):
    """Down to the drawing grid."""
    return value // GRID * GRID


def snap_up(value):
    return -(-value // GRID) * GRID


def contacts_along(start, stop, pitch_rule="Cnt.b"):
    """Contact origins filling [start, stop] along one axis, centred."""
    size, space = tech.rule("Cnt.a"), tech.rule(pitch_rule)
    count = (stop - start + space) // (size + space)
    if count < 1:
        raise ValueError(f"no room for a contact in {stop - start} nm")
    used = count * size + (count - 1) * space
    first = snap(start + (stop - start - used) // 2)
    return [first + i * (size + space) for i in range(count)]


def draw_contacts(canvas, xs, ys):
    size = tech.rule("Cnt.a")
    for x in xs:
        for y in ys:
            canvas.box("Cont.drawing", x, y, x + size, y + size)


def tap(canvas, kind, x1, x2, y):
    """A substrate tap (kind 'n', under NMOS) or well tap (kind 'p'), with its Metal1 rail."""
    height = tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c")
    margin = tech.rule("Cnt.b") // 2
    canvas.box("Activ.drawing", x1, y, x2, y + height)
    draw_contacts(canvas, contacts_along(x1 + margin, x2 - margin), [y + tech.rule("Cnt.c")])
    if kind == "n":
        grow = tech.rule("pSD.c1")
        canvas.box("pSD.drawing", x1 - grow, y - grow, x2 + grow, y + height + grow)
    return canvas.box("Metal1.drawing", x1, y, x2, y + height)


def tap_height():
    return tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c")


def device_clearance(kind):
    """Distance from a tap's diffusion to the device diffusion beside it."""
    if kind == "n":
        return tech.rule("pSD.c1") + tech.rule("pSD.j")
    return max(tech.rule("pSD.d1"), tech.rule("Cnt.g1") - tech.rule("Cnt.c")) + tech.rule("pSD.i")


@dataclass
class Stack:
    """Gates in series over one diffusion, with the gate pads on one side.

    regions has one entry per diffusion region: UP (contacted, Metal1 stub
    to the pad side), DOWN (contacted, Metal1 toward the tap) or None
    (uncontacted, interior only).
    """

    kind: str
    width: int
    lengths: list
    regions: list
    gates: list = field(init=False)
    pads: list = field(init=False)
    contacts: list = field(init=False)
    length: int = field(init=False)

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise ValueError(f"device kind {self.kind!r} is neither 'n' nor 'p'")
        if len(self.regions) != len(self.lengths) + 1 or None in (self.regions[0], self.regions[-1]):
            raise ValueError("a stack needs contacted end regions and one region between each pair of gates")
        if self.width < tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c"):
            raise ValueError(f"width {self.width} nm is too narrow for a contact")
        self._place()

    def _place(self):
        cont, enclose, to_gate = tech.rule("Cnt.a"), tech.rule("Cnt.c"), tech.rule("Cnt.f")
        poly_space, m1_space = tech.rule("Gat.b"), tech.rule("M1.b")
        pad_half = cont // 2 + tech.rule("Cnt.d")
        side = (STUB - cont) // 2
        poly_edge = m1_edge = -10**9
        self.gates, self.pads, self.contacts = [], [], [None] * len(self.regions)

        # first region
        x = enclose
        self.contacts[0] = x
        if self.regions[0] == UP:
            m1_edge = x + cont + side
        cursor = x + cont + to_gate

        for index, gate_length in enumerate(self.lengths):
            start = max(cursor, poly_edge + poly_space)
            centre = snap_up(max(start + gate_length // 2, m1_edge + m1_space + STUB // 2,
                                 poly_edge + poly_space + pad_half))
            self.gates.append((start, start + gate_length))
            self.pads.append(centre)
            poly_edge = max(start + gate_length, centre + pad_half)
            m1_edge = centre + STUB // 2

            # region after this gate
            region = self.regions[index + 1]
            after = start + gate_length
            if region is None:
                cursor = after + poly_space
                continue
            x = after + to_gate
            if region == UP:
                x = max(x, m1_edge + m1_space + side)
                m1_edge = x + cont + side
            self.contacts[index + 1] = x
            cursor = x + cont + to_gate
        self.length = self.contacts[-1] + cont + enclose

    def draw(self, canvas, x0, y0, mirror=False, pads=True):
        """Draw with the diffusion's lower left at (x0, y0); mirror puts the pads below."""
        sign = -1 if mirror else 1
        w = self.width
        cont = tech.rule("Cnt.a")
        endcap, enclose_poly = tech.rule("Gat.c"), tech.rule("Cnt.d")
        m1_end = tech.rule("M1.c1")

        def y(a, b):
            lo, hi = (y0 + a, y0 + b) if not mirror else (y0 + w - b, y0 + w - a)
            return lo, hi

        def box(layer, x1, a, x2, b):
            lo, hi = y(a, b)
            return canvas.box(layer, x0 + x1, lo, x0 + x2, hi)

        box("Activ.drawing", 0, 0, self.length, w)
        if self.kind == "p":
            grow = tech.rule("pSD.i")
            box("pSD.drawing", -grow, -grow, self.length + grow, w + grow)

        # pad rows, above the diffusion unless mirrored
        pad_bottom = w + self.pad_gap()
        pad_contact = (pad_bottom, pad_bottom + cont)
        pad_poly = (pad_bottom - enclose_poly, pad_bottom + cont + enclose_poly)
        terminals = {"gates": [], "regions": []}
        for (start, end), centre in zip(self.gates, self.pads):
            top = pad_poly[1] if pads else w + endcap
            box("GatPoly.drawing", start, -endcap, end, top)
            if pads:
                half = cont // 2 + enclose_poly
                box("GatPoly.drawing", min(start, centre - half), pad_poly[0], max(end, centre + half), pad_poly[1])
                box("Cont.drawing", centre - cont // 2, pad_contact[0], centre + cont // 2, pad_contact[1])
                stub = box("Metal1.drawing", centre - STUB // 2, pad_contact[0] - m1_end,
                           centre + STUB // 2, pad_contact[1] + m1_end)
                terminals["gates"].append(stub)
            else:
                terminals["gates"].append(None)

        # diffusion contacts
        rows = contacts_along(tech.rule("Cnt.c"), w - tech.rule("Cnt.c"))
        for index, (region, x) in enumerate(zip(self.regions, self.contacts)):
            if region is None:
                terminals["regions"].append(None)
                continue
            for row in rows:
                box("Cont.drawing", x, row, x + cont, row + cont)
            low, high = rows[0] - m1_end, rows[-1] + cont + m1_end
            if region == UP:
                side = (STUB - cont) // 2
                metal = box("Metal1.drawing", x - side, low, x + cont + side, high)
            else:
                metal = box("Metal1.drawing", x, low, x + cont, high)
            terminals["regions"].append(metal)
        return terminals

    @staticmethod
    def pad_gap():
        """From the diffusion's edge to the pad contacts.

        The pad's Metal1 must clear the region Metal1 that ends an endcap past
        the last diffusion contact, which asks for more than Cnt.e alone.
        """
        metal = tech.rule("M1.b") + 2 * tech.rule("M1.c1") - tech.rule("Cnt.c")
        return max(tech.rule("Cnt.e"), metal)

    def pad_extent(self):
        """Height beyond the diffusion taken by the gate pads, poly included."""
        return self.pad_gap() + tech.rule("Cnt.a") + tech.rule("Cnt.d")
