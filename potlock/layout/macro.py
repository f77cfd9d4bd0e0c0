"""The macro clock_receiver, placed and routed from the drawn cells."""

import klayout.db as kdb

from . import blocks, tech
from .canvas import Canvas
from .cells import Vias, front_end, inverter, once, reset_stack
from .mos import GRID, snap, snap_up, tap_height

# clear space between placed cells, nm
GAP = 600

# pitch of the Metal3 risers in the channel between the front end and the column of blocks
RISER_PITCH = 500


def centre(box):
    """Centre of a box, down to the drawing grid."""
    return snap((box.left + box.right) // 2), snap((box.bottom + box.top) // 2)


class Router:
    """Wires and via stacks of the top cell, each snapped to the drawing grid."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.vias = Vias(canvas)
        self.width = tech.rule("Mn.a")

    def wire(self, metal, x1, y1, x2, y2):
        return self.vias.wire(metal, x1, y1, x2, y2)

    def stack(self, x, y, low, high, along=("y", "x", "y")):
        """Vias from Metal<low> to Metal<high> at (x, y); a Metal2 between two vias gets a pad of area Mn.d."""
        for lower in range(low, high):
            first = along[lower - 1]
            self.vias.via(lower, x, y, lower_along=first, upper_along=along[lower])
        if low == 1 and high >= 3:
            endcap = tech.rule("Vn.c1")
            half = tech.rule("V1.a") // 2 + endcap
            length = snap_up(-(-tech.area_rule("Mn.d") // (2 * half)))
            self.canvas.box("Metal2.drawing", x - half, y - length // 2, x + half, y + length // 2)

    def label(self, metal, net, x, y):
        self.canvas.cell.shapes(self.canvas.index(f"Metal{metal}.text")).insert(kdb.Text(net, kdb.Trans(x, y)))


def clock_receiver(layout, view):
    stack, front = once(layout, view, reset_stack), once(layout, view, front_end)
    inv = once(layout, view, inverter)
    pump, bias, cap = (once(layout, view, getattr(blocks, name)) for name in ("charge_pump", "bias", "vauto_cap"))
    canvas = Canvas(layout, "clock_receiver")
    route = Router(canvas)
    half = route.width // 2

    def port(child, trans, net):
        return child.ports[net].transformed(trans)

    # DAC array at the bottom
    stack_trans = canvas.place(stack.cell, 0, 0)
    stack_box = stack.bbox()

    # front end above the array's spines, its tail exit over the tail spine
    tail_spine = port(stack, stack_trans, "tail")
    tail_exit = front.ports["tail"]
    front_x = centre(tail_spine)[0] - centre(tail_exit)[0]
    front_y = snap_up(stack_box.top + GAP - front.outer.bottom)
    front_trans = canvas.place(front.cell, front_x, front_y)
    outer = front.outer.transformed(front_trans)
    tail_exit = port(front, front_trans, "tail")
    canvas.box("Metal3.drawing", tail_spine.left, tail_spine.top - route.width, tail_spine.right, tail_exit.top)
    route.label(3, "tail", *centre(tail_exit))

    # the array's vss spine up into the ring
    vss_spine = port(stack, stack_trans, "vss")
    if not outer.left <= vss_spine.left and vss_spine.right <= outer.right:
        raise ValueError("the array's vss spine does not meet the guard ring")
    canvas.box("Metal1.drawing", vss_spine.left, vss_spine.top - GRID, vss_spine.right, outer.bottom + GRID)

    # INV2 to INV4 in a row above the ring, upside down so that their vdd rail faces the ring's vdd exit
    n1 = port(front, front_trans, "n1")
    vdd_exit = port(front, front_trans, "vdd")
    inv_width = inv.ports["vss"].right
    pad = inv.ports["in"]
    row_top = snap_up(outer.top + GAP + inv.ports["vdd"].top)
    row_x = snap(centre(n1)[0] - (pad.left + pad.right) // 2)
    row = [canvas.place(inv.cell, row_x + index * inv_width, row_top, mirror=True) for index in range(3)]
    for left, right in zip(row, row[1:]):
        out, gate = port(inv, left, "out"), port(inv, right, "in")
        canvas.box("Metal1.drawing", out.right - route.width, gate.bottom, gate.left + route.width, gate.top)

    # n1 up into INV2's gate pad, vdd up onto the row's rail
    gate = port(inv, row[0], "in")
    n1_x, n1_y = centre(n1)[0], centre(gate)[1]
    route.wire(2, n1_x, centre(n1)[1], n1_x, n1_y)
    route.vias.via(1, n1_x, n1_y, lower_along="x", upper_along="y")
    row_vdd = port(inv, row[0], "vdd")
    vdd_x, vdd_y = centre(vdd_exit)[0], centre(row_vdd)[1]
    route.wire(2, vdd_x, centre(vdd_exit)[1], vdd_x, vdd_y)
    route.vias.via(1, vdd_x, vdd_y, lower_along="x", upper_along="y")

    # the row's vss rail down to the ring on Metal1, left of the row
    row_vss = port(inv, row[0], "vss")
    strap = row_vss.left - GAP
    canvas.box("Metal1.drawing", strap - tech.rule("Cnt.a") - 2 * tech.rule("Cnt.c"), outer.top - GRID,
               strap, row_vss.top)
    canvas.box("Metal1.drawing", strap - GRID, row_vss.bottom, row_vss.left + GRID, row_vss.top)
    row_right = row_x + 3 * inv_width

    # channel risers right of the ring, then the column of blocks
    exits_right = port(front, front_trans, "reset").right
    riser = {net: snap_up(max(exits_right, row_right) + GAP + index * RISER_PITCH)
             for index, net in enumerate(["vdd", "reset", "out_b", "vauto"])}
    column_x = snap_up(riser["vauto"] + half + tech.rule("Vn.c1") + tech.rule("Mn.b") - cap.bbox().left)
    cap_y = snap_up(stack_box.top + GAP - cap.bbox().bottom)
    cap_trans = canvas.place(cap.cell, column_x, cap_y)
    pump_y = snap_up(cap_y + cap.bbox().top + GAP - pump.bbox().bottom)
    pump_trans = canvas.place(pump.cell, column_x, pump_y)
    bias_x = snap_up(column_x + pump.bbox().right + tech.rule("NW.b") - bias.bbox().left)
    bias_y = pump_y + pump.ports["nbias"].bottom - bias.ports["nbias"].bottom
    bias_trans = canvas.place(bias.cell, bias_x, bias_y)

    # pump to bias: nbias and pbias tracks, vss and vdd rails across the gap
    for net in ("nbias", "pbias"):
        left, right = port(pump, pump_trans, net), port(bias, bias_trans, net)
        if left.bottom != right.bottom:
            raise ValueError(f"the pump's and the bias's {net} tracks do not line up")
        canvas.box("Metal2.drawing", left.right - GRID, left.bottom, right.left + GRID, left.top)
    left, right = port(pump, pump_trans, "vss"), port(bias, bias_trans, "vss")
    canvas.box("Metal1.drawing", left.right - GRID, max(left.bottom, right.bottom), right.left + GRID, min(left.top, right.top))
    left, right = port(pump, pump_trans, "vdd"), port(bias, bias_trans, "vdd")
    jog = snap((left.right + right.left) // 2)
    rail = left.height()
    canvas.box("Metal1.drawing", left.right - GRID, left.bottom, jog + rail // 2, left.top)
    canvas.box("Metal1.drawing", jog - rail // 2, min(left.bottom, right.bottom), jog + rail // 2,
               max(left.top, right.top))
    canvas.box("Metal1.drawing", jog - rail // 2, right.bottom, right.left + GRID, right.top)

    # reset: ring exit up the channel to INV2's output
    reset_exit = port(front, front_trans, "reset")
    x, y = riser["reset"], centre(reset_exit)[1]
    route.wire(2, reset_exit.left, y, x, y)
    route.vias.via(2, x, y, lower_along="x", upper_along="y")
    inv2_out = port(inv, row[0], "out")
    reset_y = inv2_out.bottom + snap_up(route.vias.size // 2 + tech.rule("V1.c1") + half)
    route.wire(3, x, y, x, reset_y)
    route.vias.via(2, x, reset_y, lower_along="x", upper_along="y")
    route.wire(2, centre(inv2_out)[0], reset_y, x, reset_y)
    route.vias.via(1, centre(inv2_out)[0], reset_y)
    route.label(2, "reset", x, reset_y)

    # out_b: INV3's output to the pump's track
    inv3_out = port(inv, row[1], "out")
    out_b_y = inv3_out.top - snap_up(route.vias.size // 2 + tech.rule("V1.c1") + half)
    x = riser["out_b"]
    route.vias.via(1, centre(inv3_out)[0], out_b_y)
    route.wire(2, centre(inv3_out)[0], out_b_y, x, out_b_y)
    route.vias.via(2, x, out_b_y, lower_along="x", upper_along="y")
    track = port(pump, pump_trans, "out_b")
    route.wire(3, x, out_b_y, x, centre(track)[1])
    route.vias.via(2, x, centre(track)[1], lower_along="x", upper_along="y")
    route.wire(2, x, centre(track)[1], track.left + half, centre(track)[1])
    route.label(2, "out_b", x, out_b_y)

    # vauto: ring exit, capacitor and pump on one riser
    x = riser["vauto"]
    vauto_exit = port(front, front_trans, "vauto")
    ends = [centre(vauto_exit)[1]]
    route.wire(2, vauto_exit.left, ends[0], x, ends[0])
    for child, trans in ((cap, cap_trans), (pump, pump_trans)):
        track = port(child, trans, "vauto")
        ends.append(centre(track)[1])
        route.wire(2, x, ends[-1], track.left + half, ends[-1])
    for y in ends:
        route.vias.via(2, x, y, lower_along="x", upper_along="y")
    route.wire(3, x, min(ends), x, max(ends))
    route.label(2, "vauto", x, ends[0])

    # out: INV4's output straight up on Metal3
    inv4_out = port(inv, row[2], "out")
    out_x, out_y = centre(inv4_out)
    route.stack(out_x, out_y, 1, 3)

    # right side: nbias down to below the array and back to its spine; vss strap
    bias_nbias = port(bias, bias_trans, "nbias")
    right_edge = max(bias.bbox().transformed(bias_trans).right, cap.bbox().transformed(cap_trans).right,
                     stack_box.right)
    nbias_x = snap_up(right_edge + GAP + half)
    vss_x = nbias_x + RISER_PITCH
    spine = port(stack, stack_trans, "nbias")
    below = snap_up(stack_box.bottom - GAP - half)
    route.wire(2, bias_nbias.right - half, centre(bias_nbias)[1], nbias_x, centre(bias_nbias)[1])
    route.vias.via(2, nbias_x, centre(bias_nbias)[1], lower_along="x", upper_along="y")
    route.wire(3, nbias_x, below, nbias_x, centre(bias_nbias)[1])
    route.vias.via(2, nbias_x, below, lower_along="x", upper_along="y")
    route.wire(2, centre(spine)[0], below, nbias_x, below)
    route.vias.via(2, centre(spine)[0], below, lower_along="x", upper_along="y")
    canvas.box("Metal3.drawing", spine.left, below, spine.right, spine.bottom + GRID)

    vss_points = []
    for rail in (port(cap, cap_trans, "vss"), port(bias, bias_trans, "vss")):
        y = centre(rail)[1]
        canvas.box("Metal1.drawing", rail.right - GRID, rail.bottom, vss_x + half + tech.rule("V1.c1"), rail.top)
        route.stack(vss_x, y, 1, 3)
        vss_points.append(y)

    # the array's lowest rail, reached along its own row to the right
    spine = port(stack, stack_trans, "vss")
    array_right = stack.extent("Metal1.drawing").transformed(stack_trans).right
    y = spine.bottom + tap_height() // 2
    canvas.box("Metal1.drawing", array_right - GRID, spine.bottom, vss_x + half + tech.rule("V1.c1"),
               spine.bottom + tap_height())
    route.stack(vss_x, y, 1, 3)
    vss_points.append(y)

    # vdd: the row's rail and the pump's rail to one riser that ends at the top edge
    x = riser["vdd"]
    points = []
    for rail, reach_right in ((port(inv, row[0], "vdd"), True), (port(pump, pump_trans, "vdd"), False)):
        y = centre(rail)[1]
        extra = half + tech.rule("V1.c1")
        if reach_right:
            canvas.box("Metal1.drawing", rail.left, rail.bottom, x + extra, rail.top)
        else:
            canvas.box("Metal1.drawing", x - extra, rail.bottom, rail.right, rail.top)
        route.stack(x, y, 1, 3)
        points.append(y)

    # pins on the edges
    top = snap_up(max(canvas.bbox().top, bias.bbox().transformed(bias_trans).top))
    bottom = below - GAP
    route.wire(3, x, min(points), x, top - half)
    canvas.pin("Metal3", "vdd", x - half, top - route.width, x + half, top)
    route.wire(3, out_x, out_y, out_x, top - half)
    canvas.pin("Metal3", "out", out_x - half, top - route.width, out_x + half, top)
    # the vss strap widened to the rails' ends, so that its pin lies on the macro's edge
    edge = vss_x + half + tech.rule("V1.c1")
    canvas.pin("Metal3", "vss", vss_x - half, min(vss_points) - half, edge, max(vss_points) + half)
    in_pin = port(front, front_trans, "in")
    canvas.pin("Metal2", "in", in_pin.left, in_pin.bottom, in_pin.right, in_pin.top)
    for bit in range(len(view.weights)):
        spine = port(stack, stack_trans, f"code{bit}")
        canvas.box("Metal3.drawing", spine.left, bottom, spine.right, spine.bottom + GRID)
        canvas.pin("Metal3", f"code{bit}", spine.left, bottom, spine.right, bottom + route.width)
    route.label(2, "n1", n1_x, (centre(n1)[1] + n1_y) // 2)
    return canvas
