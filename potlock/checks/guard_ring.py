"""The p+ guard ring on vss around every device terminal on the node in."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..layout import tech

TOP = "clock_receiver"
SIGNAL = "in"
GROUND = "vss"

# nets that may run over the ring's inside
ALLOWED = frozenset({"in", "n1", "reset", "vauto", "tail", "vdd", "vss"})

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
DRAWN = ("Activ", "GatPoly", "Cont", "pSD", "NWell", *METALS, *VIAS)


class GuardRingError(RuntimeError):
    pass


@dataclass
class Terminal:
    kind: str
    polygon: kdb.Polygon


@dataclass
class Ring:
    polygon: kdb.Polygon
    hole: kdb.Polygon
    outside: list
    contacts: list = field(default_factory=list)
    named: list = field(default_factory=list)
    inner: int = 0
    faults: list = field(default_factory=list)


# reading

def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise GuardRingError(f"no GDS at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"cannot read {path}: {error}") from None
    top = layout.cell(cell_name)
    if top is None:
        raise GuardRingError(f"{path} has no cell {cell_name}")
    return layout, top


def flatten(layout, top):
    """One flat cell of the drawn layers, with the top cell's own labels only."""
    flat = kdb.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell(top.name)
    indexes = {}
    for name in DRAWN:
        number, datatype = tech.layer(f"{name}.drawing")
        indexes[name] = flat.layer(number, datatype)
        source = layout.find_layer(kdb.LayerInfo(number, datatype))
        if source is not None:
            cell.shapes(indexes[name]).insert(kdb.Region(top.begin_shapes_rec(source)))

    # A subcell's labels name its own ports, which the macro may wire to other nets, so only the
    # top cell's texts name nets.
    labels = []
    for metal in METALS:
        if f"{metal}.text" not in tech.layer_table():
            continue
        number, datatype = tech.layer(f"{metal}.text")
        source = layout.find_layer(kdb.LayerInfo(number, datatype))
        if source is None:
            continue
        for shape in top.shapes(source).each(kdb.Shapes.STexts):
            text = shape.text
            labels.append((text.string, metal, kdb.Point(text.x, text.y)))
    return flat, cell, indexes, labels


# connectivity

class Connectivity:
    def __init__(self, flat, cell, indexes):
        self.flat = flat
        self.regions = {name: kdb.Region(cell.begin_shapes_rec(index)) for name, index in indexes.items()}
        self.regions["diffusion"] = self.regions["Activ"] - self.regions["GatPoly"]
        self.regions["gate"] = self.regions["Activ"] & self.regions["GatPoly"]

        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(flat, cell, []))
        layers = {name: l2n.make_layer(indexes[name], name) for name in ("Activ", "GatPoly", "Cont", *METALS, *VIAS)}
        layers["diffusion"] = layers["Activ"] - layers["GatPoly"]
        l2n.register(layers["diffusion"], "diffusion")

        chain = ["Cont", "Metal1"]
        for via, metal in zip(VIAS, METALS[1:]):
            chain += [via, metal]
        for name in ("diffusion", "GatPoly", *chain):
            l2n.connect(layers[name])
        l2n.connect(layers["diffusion"], layers["Cont"])
        l2n.connect(layers["GatPoly"], layers["Cont"])
        for lower, upper in zip(chain, chain[1:]):
            l2n.connect(layers[lower], layers[upper])
        l2n.extract_netlist()

        self.l2n = l2n
        self.layers = layers
        self.circuit = l2n.netlist().circuit_by_name(cell.name)
        self.conductors = ("diffusion", "GatPoly", *METALS)
        self.shapes = {}
        self.labels = {}

    def nets(self):
        return list(self.circuit.each_net()) if self.circuit else []

    def shapes_of(self, net, name):
        key = (net.cluster_id, name)
        if key not in self.shapes:
            self.shapes[key] = self.l2n.shapes_of_net(net, self.layers[name], True)
        return self.shapes[key]

    def conducting(self, net, names=None):
        names = tuple(names or self.conductors)
        key = (net.cluster_id, names)
        if key not in self.shapes:
            region = kdb.Region()
            for name in names:
                region += self.shapes_of(net, name)
            self.shapes[key] = region.merged()
        return self.shapes[key]

    def attach(self, labels):
        """Net of each label; a label over no shape of its metal gets None."""
        attached = []
        for name, metal, point in labels:
            net = self.l2n.probe_net(self.layers[metal], point)
            attached.append((name, metal, point, net))
            if net is not None:
                self.labels.setdefault(net.cluster_id, set()).add(name)
        return attached

    def names(self, net):
        return self.labels.get(net.cluster_id, set())


# terminals on the node

def terminals(connectivity, nets):
    regions = connectivity.regions
    poly, diffusion = kdb.Region(), kdb.Region()
    for net in nets:
        poly += connectivity.shapes_of(net, "GatPoly")
        diffusion += connectivity.shapes_of(net, "diffusion")

    # by the well rather than pSD, whose enclosure of a nearby tap may reach over an NMOS
    def device(polygon):
        return "PMOS" if not kdb.Region(polygon).inside(regions["NWell"]).is_empty() else "NMOS"

    found = []
    for gate in regions["gate"].overlapping(poly).each_merged():
        found.append(Terminal(f"{device(gate)} gate", gate))
    for piece in diffusion.each_merged():
        found.append(Terminal(f"{device(piece)} source or drain", piece))
    found.sort(key=lambda terminal: (terminal.polygon.bbox().left, terminal.polygon.bbox().bottom))
    return found


# rings

def candidates(connectivity, found):
    """Every closed loop of p+ diffusion, those holding the most terminals first."""
    regions = connectivity.regions
    pplus = (regions["diffusion"] & regions["pSD"]) - regions["NWell"]
    rings = []
    for polygon in pplus.each_merged():
        for index in range(polygon.holes()):
            hole = kdb.Polygon(list(polygon.each_point_hole(index)))
            inside = kdb.Region(hole)
            outside = [terminal for terminal in found if not (kdb.Region(terminal.polygon) - inside).is_empty()]
            rings.append(Ring(polygon, hole, outside))
    rings.sort(key=lambda ring: (len(ring.outside), ring.hole.area()))
    return rings


def side_contacts(connectivity, ring):
    """Contacts on the ring beside each edge of its inside, corners excluded."""
    body = kdb.Region(ring.polygon)
    box = ring.polygon.bbox()
    depth = box.width() + box.height()
    counts = []
    for edge in ring.hole.each_edge():
        edges = kdb.Edges([edge])
        band = (edges.extended(0, 0, depth, depth, False) & body).interacting(edges)
        counts.append((edge, connectivity.regions["Cont"].overlapping(band).count()))
    return counts


def ground_metal1(connectivity):
    """Metal1 of the nets labelled vss and nothing else."""
    metal = kdb.Region()
    for net in connectivity.nets():
        if connectivity.names(net) == {GROUND}:
            metal += connectivity.shapes_of(net, "Metal1")
    return metal.merged()


def nets_over(connectivity, hole):
    inside = kdb.Region(hole)
    named, inner, intruders = set(), 0, []
    for net in connectivity.nets():
        conducting = connectivity.conducting(net)
        if conducting.overlapping(inside).is_empty():
            continue
        names = connectivity.names(net)
        if names:
            label = ",".join(sorted(names))
            named.add(label)
            if not names <= ALLOWED:
                intruders.append(label)
            continue

        # an unlabelled net is a device's inner node only if all of it, vias included, stays inside
        everything = connectivity.conducting(net, (*connectivity.conductors, "Cont", *VIAS))
        if (everything - inside).is_empty():
            inner += 1
        else:
            intruders.append(f"an unlabelled net reaching out to {um_box(everything.bbox(), connectivity.flat.dbu)}")
    return sorted(named), inner, intruders


def judge_ring(connectivity, ring, ground_metal):
    dbu = connectivity.flat.dbu
    for terminal in ring.outside:
        ring.faults.append(f"{terminal.kind} at {um_box(terminal.polygon.bbox(), dbu)} lies outside the ring")

    ring.contacts = side_contacts(connectivity, ring)
    for edge, number in ring.contacts:
        if number == 0:
            ring.faults.append(f"no contact along the side at {um_edge(edge, dbu)}")

    bare = kdb.Region(ring.polygon) - ground_metal
    if not bare.is_empty():
        ring.faults.append(f"the ring has no Metal1 on {GROUND} over {um_box(bare.bbox(), dbu)}")

    ring.named, ring.inner, intruders = nets_over(connectivity, ring.hole)
    ring.faults += [f"{intruder} runs over the inside" for intruder in intruders]


# report

def um(value, dbu):
    return f"{value * dbu:.3f}"


def um_box(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)}) um"


def um_edge(edge, dbu):
    return f"({um(edge.p1.x, dbu)}, {um(edge.p1.y, dbu)}; {um(edge.p2.x, dbu)}, {um(edge.p2.y, dbu)}) um"


def count(number, noun, plural=None):
    return f"{number} {noun if number == 1 else plural or noun + 's'}"


def kinds(found):
    counts = {}
    for terminal in found:
        counts[terminal.kind] = counts.get(terminal.kind, 0) + 1
    return ", ".join(f"{number} {kind}" for kind, number in sorted(counts.items()))


def check(path, cell_name):
    """Report lines and whether the layout passes."""
    layout, top = load(path, cell_name)
    flat, cell, indexes, labels = flatten(layout, top)
    connectivity = Connectivity(flat, cell, indexes)
    attached = connectivity.attach(labels)
    dbu = flat.dbu
    lines, faults = [f"cell {cell_name} of {path}"], []

    # the node
    signal = [(metal, point, net) for name, metal, point, net in attached if name == SIGNAL]
    if not signal:
        return lines + [f"no label {SIGNAL} in the top cell"], False
    for metal, point, net in signal:
        if net is None:
            faults.append(f"label {SIGNAL} at ({um(point.x, dbu)}, {um(point.y, dbu)}) um labels no {metal}")
    nets = {net.cluster_id: net for _, _, net in signal if net is not None}.values()
    if not nets:
        return lines + faults, False
    lines.append(f"net {SIGNAL}: {count(len(signal), 'label')} on {count(len(nets), 'net')}")
    for net in nets:
        others = connectivity.names(net) - {SIGNAL}
        if others:
            faults.append(f"net {SIGNAL} is shorted to {', '.join(sorted(others))}")

    # its terminals
    found = terminals(connectivity, nets)
    lines.append(f"terminals on {SIGNAL}: {len(found)}" + (f" ({kinds(found)})" if found else ""))
    if not found:
        return lines + faults + [f"no device terminal on {SIGNAL}"], False

    # the ring
    rings = candidates(connectivity, found)
    if not rings:
        return lines + faults + ["no closed ring of p+ diffusion outside NWell"], False
    ground = ground_metal1(connectivity)
    for ring in rings:
        judge_ring(connectivity, ring, ground)
        if not ring.faults:
            break
    else:
        ring = rings[0]
    lines.append(f"ring {um_box(ring.polygon.bbox(), dbu)}, inside {um_box(ring.hole.bbox(), dbu)}")
    lines.append("contacts along the sides: " + ", ".join(str(number) for _, number in ring.contacts))
    over = ring.named + ([count(ring.inner, "unlabelled inner node")] if ring.inner else [])
    lines.append("nets over the inside: " + (", ".join(over) if over else "none"))
    faults += ring.faults
    return lines + faults, not faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock.checks.guard_ring",
                                     description=f"Check the p+ guard ring on {GROUND} around net {SIGNAL}.")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", default=TOP, help=f"top cell (default: {TOP})")
    arguments = parser.parse_args(argv)
    try:
        lines, passed = check(arguments.gds, arguments.cell)
    except (GuardRingError, tech.KitError, RuntimeError) as error:
        print(f"guard_ring: {error}", file=sys.stderr)
        print("guard_ring: FAIL")
        return 1
    for line in lines:
        print(f"guard_ring: {line}")
    print(f"guard_ring: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
