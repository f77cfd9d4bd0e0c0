"""A cell being drawn, in integer nanometres."""

import klayout.db as kdb

from . import tech


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {}
        self.ports = {}

    def index(self, name):
        if name not in self.layers:
            number, datatype = tech.layer(name)
            self.layers[name] = self.layout.layer(number, datatype)
        return self.layers[name]

    def box(self, name, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {name} box ({x1}, {y1}, {x2}, {y2}) in {self.cell.name}")
        box = kdb.Box(x1, y1, x2, y2)
        self.cell.shapes(self.index(name)).insert(box)
        return box

    def pin(self, metal, net, x1, y1, x2, y2):
        """A port: the metal, its pin shape and a text label at its centre."""
        box = self.box(f"{metal}.drawing", x1, y1, x2, y2)
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        centre = kdb.Point((x1 + x2) // 10 * 5, (y1 + y2) // 10 * 5)
        text = kdb.Text(net, kdb.Trans(centre))
        self.cell.shapes(self.index(f"{metal}.text")).insert(text)
        self.ports.setdefault(net, box)
        return box

    def place(self, child, x, y, mirror=False, turn=None):
        """Place a child cell; mirror flips it about the x axis, turn gives any other kdb.Trans code."""
        code = turn if turn is not None else (kdb.Trans.M0 if mirror else kdb.Trans.R0)
        trans = kdb.Trans(code, x, y)
        self.cell.insert(kdb.CellInstArray(child.cell_index(), trans))
        return trans

    def extent(self, name):
        """Bounding box of one layer's shapes in this cell and below."""
        return self.cell.bbox(self.index(name))

    def bbox(self):
        return self.cell.bbox()


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout
