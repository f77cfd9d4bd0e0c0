"""Currents of the third stage."""

import numpy as np

from .numerics import ModelError, bisect, interpolate


class ThirdStage:
    """The precharge and the reset branch with its DAC, and their currents over grids of `vauto`."""

    def precharge(self, vauto, v_in):
        vdd = self.vdd
        vauto = np.asarray(vauto, dtype=float)
        v_in = np.broadcast_to(np.asarray(v_in, dtype=float), vauto.shape)
        middle = bisect(lambda v: self.current("precharge", "source", v - vauto, v - v_in)
                        - self.current("precharge", "switch", vdd, vdd - v), v_in, np.full_like(vauto, vdd))
        return self.current("precharge", "source", middle - vauto, middle - v_in)

    def unit(self, v_tail):
        vdd, gate = self.vdd, self.v_nbias
        v_tail = np.asarray(v_tail, dtype=float)

        # the discharge grid asks this a thousand times, so both devices are looked up at once
        lanes = v_tail.size
        corners, widths, offsets = self.devices.stack(self.geometry(("dac_unit", "source"), ("dac_unit", "switch")),
                                                      lanes)
        gates = np.full(lanes, float(gate))

        source_shift, source_factor = self.mismatch.get(("dac_unit", "source"), (0.0, 1.0))
        switch_shift, switch_factor = self.mismatch.get(("dac_unit", "switch"), (0.0, 1.0))
        shifted = ("dac_unit", "source") in self.mismatch or ("dac_unit", "switch") in self.mismatch

        def difference(v):
            if shifted:
                found = self.devices.lookup(corners, widths, np.concatenate([gates - source_shift,
                                                                             (vdd - v).ravel() - switch_shift]),
                                            np.concatenate([v.ravel(), (v_tail - v).ravel()]), offsets)
                return (source_factor * found[:lanes] - switch_factor * found[lanes:]).reshape(v_tail.shape)
            found = self.devices.lookup(corners, widths, np.concatenate([gates, (vdd - v).ravel()]),
                                        np.concatenate([v.ravel(), (v_tail - v).ravel()]), offsets)
            return (found[:lanes] - found[lanes:]).reshape(v_tail.shape)

        middle = bisect(difference, np.zeros_like(v_tail), v_tail)
        return self.current("dac_unit", "source", gate, middle)

    def discharge(self, units, v_in):
        """Current of the reset branch with `reset` high, for this many DAC units on."""
        vdd = self.vdd
        units, v_in = np.broadcast_arrays(np.asarray(units, dtype=float), np.asarray(v_in, dtype=float))
        tail = bisect(lambda v: units * self.unit(v)
                      - self.current("front_end", "reset", vdd - v, v_in - v), np.zeros_like(units), v_in)
        return self.current("front_end", "reset", vdd - tail, v_in - tail)

    def _grids(self):
        self.vauto_grid = np.linspace(0.0, self.vdd, int(round(self.vdd / 0.01)) + 1)
        self.level_grid = np.linspace(0.0, self.vm, 7)
        self.units_grid = np.arange(0, sum(self.weights) + 1)
        self._levels = self.level_grid.tolist()
        self._recharge_by_level = {}

        # the precharge at Vm, and below it, where its source has more headroom and so more current
        key = ("precharge", self.corner, self.vm, self.geometry(("precharge", "source"), ("precharge", "switch")))
        if key not in self.cache:
            vauto, level = np.meshgrid(self.vauto_grid, self.level_grid)
            self.cache[key] = self.precharge(self.vauto_grid, self.vm), self.precharge(vauto, level)
        self.precharge_grid, self.recharge_grid = self.cache[key]

        key = ("discharge", self.corner, self.vm, self.v_nbias, len(self.units_grid),
               self.geometry(("dac_unit", "source"), ("dac_unit", "switch"), ("front_end", "reset")))
        if key not in self.cache:
            self.cache[key] = self.discharge(self.units_grid, self.vm)
        self.discharge_grid = self.cache[key]

    # currents at the crossing, interpolated

    def units(self, code):
        # code 0 leaves `in` without a discharge path, so it is no setting
        if isinstance(code, bool) or not isinstance(code, int) or not 0 < code < 2 ** len(self.weights):
            raise ModelError(f"code {code!r} is not a DAC code")
        return sum(weight for bit, weight in enumerate(self.weights) if code >> bit & 1)

    def i_pre(self, vauto):
        return float(np.interp(vauto, self.vauto_grid, self.precharge_grid))

    def i_recharge(self, vauto, low):
        """Mean precharge current while `in` climbs from its low point back to Vm."""
        middle = min(max((low + self.vm) / 2, 0.0), self.vm)
        if vauto not in self._recharge_by_level:
            self._recharge_by_level[vauto] = [float(np.interp(vauto, self.vauto_grid, row))
                                              for row in self.recharge_grid]
        return float(interpolate(middle, self._levels, self._recharge_by_level[vauto]))

    def i_dac(self, vauto, code):
        return float(self.discharge_grid[self.units(code)])
