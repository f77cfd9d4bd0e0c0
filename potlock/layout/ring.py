"""A closed p+ guard ring on vss: Activ, pSD, contacts and Metal1."""

from . import tech
from .canvas import Canvas
from .mos import contacts_along, draw_contacts, snap_up


def width():
    """Ring width: one contact with Cnt.c on both sides."""
    return tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c")


def clearance():
    """From the ring's diffusion to any shape inside it, implants included."""
    implant = tech.rule("pSD.c1")
    return snap_up(max(tech.rule("NW.f"), implant + tech.rule("pSD.j"), tech.rule("Act.b"), implant + tech.rule("pSD.b")))


def guard_ring(layout, x1, y1, x2, y2, name="guard_ring"):
    """Draw the ring around the inside box (x1, y1)-(x2, y2) in its own cell."""
    canvas = Canvas(layout, name)
    ring = width()
    left, bottom, right, top = x1 - ring, y1 - ring, x2 + ring, y2 + ring
    sides = [(left, bottom, right, y1), (left, y2, right, top), (left, y1, x1, y2), (x2, y1, right, y2)]
    for side in sides:
        canvas.box("Activ.drawing", *side)
        canvas.box("Metal1.drawing", *side)

    # pSD over the whole ring, hole included, would turn the inside's NMOS into p+; keep it to the ring
    grow = tech.rule("pSD.c1")
    for a, b, c, d in sides:
        canvas.box("pSD.drawing", a - grow, b - grow, c + grow, d + grow)

    # contacts along the full bottom and top, and between them on the sides
    enclose, space = tech.rule("Cnt.c"), tech.rule("Cnt.b")
    along = contacts_along(left + enclose, right - enclose)
    draw_contacts(canvas, along, [bottom + enclose, y2 + enclose])
    up = contacts_along(y1 + space, y2 - space)
    draw_contacts(canvas, [left + enclose, x2 + enclose], up)
    return canvas
