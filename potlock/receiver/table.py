"""Device table of one corner."""

import numpy as np

from .numerics import ModelError


class Devices:
    """Interpolated device data of one corner."""

    def __init__(self, table, corner):
        self.table = table
        names = [entry["name"] for entry in table["corners"]]
        if corner not in names:
            raise ModelError(f"device table has no corner {corner}")
        self.entry = table["corners"][names.index(corner)]
        self.corner = corner
        self.vdd = float(self.entry["vdd"])
        self.vgs = np.asarray(table["vgs"], dtype=float)
        self.vds = np.asarray(table["vds"], dtype=float)
        self._grids = {}

        # searching the inner points alone gives the cell's row and column already clipped to the grid
        self._vgs_inner, self._vds_inner = self.vgs[1:-1], self.vds[1:-1]
        self._vgs_step, self._vds_step = self.vgs[1:] - self.vgs[:-1], self.vds[1:] - self.vds[:-1]

    def data(self, kind, length):
        lengths = self.entry[kind]
        for key in lengths:
            if abs(float(key) - length) < 1e-9:
                return lengths[key]
        raise ModelError(f"device table has no {kind}MOS length {length:g} um")

    def current(self, kind, width, length, vgs, vds):
        """Drain current magnitude in A, bilinear in the table; vgs and vds as magnitudes."""
        return self.lookup(self.corners(kind, length), width, vgs, vds)

    def corners(self, kind, length):
        """The four corners of every cell of one device's table, each flattened, so that one index picks them."""
        key = (kind, float(length))
        if key not in self._grids:
            grid = np.asarray(self.data(kind, length)["id"], dtype=float)
            self._grids[key] = (grid[:-1, :-1].ravel(), grid[1:, :-1].ravel(), grid[:-1, 1:].ravel(),
                                grid[1:, 1:].ravel())
        return self._grids[key]

    def stack(self, devices, lanes):
        """Corners, widths and offsets for lookup of several devices at once, each over this many lanes."""
        tables = [self.corners(kind, length) for kind, _, length in devices]
        corners = tuple(np.concatenate(parts) for parts in zip(*tables))
        sizes = np.cumsum([0] + [len(table[0]) for table in tables[:-1]])
        widths = np.repeat([width for _, width, _ in devices], lanes)
        return corners, widths, np.repeat(sizes, lanes)

    def lookup(self, corners, width, vgs, vds, offset=None):
        low_low, high_low, low_high, high_high = corners
        vgs = np.minimum(np.maximum(np.asarray(vgs, dtype=float), self.vgs[0]), self.vgs[-1])
        vds = np.minimum(np.maximum(np.asarray(vds, dtype=float), self.vds[0]), self.vds[-1])
        row = np.searchsorted(self._vgs_inner, vgs)
        column = np.searchsorted(self._vds_inner, vds)
        across = (vgs - self.vgs[row]) / self._vgs_step[row]
        down = (vds - self.vds[column]) / self._vds_step[column]
        index = row * len(self._vds_step) + column
        if offset is not None:
            index += offset
        rest_across, rest_down = 1 - across, 1 - down
        value = (rest_across * rest_down * low_low[index] + across * rest_down * high_low[index]
                 + rest_across * down * low_high[index] + across * down * high_high[index])
        return width * np.maximum(value, 0.0)

    def transconductance(self, kind, width, length, vgs, vds, step=0.01):
        return (self.current(kind, width, length, vgs + step, vds)
                - self.current(kind, width, length, vgs - step, vds)) / (2 * step)

    def capacitance(self, kind, width, length, name):
        return width * float(self.data(kind, length)[name])

    def gate(self, kind, width, length):
        """Gate capacitance halfway through a transition."""
        entry = self.data(kind, length)
        return width * (float(entry["cgg_off"]) + float(entry["cgg_on"])) / 2
