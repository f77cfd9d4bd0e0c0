"""Equation model of the injection-locked integrating receiver."""

import numpy as np

from . import wiring as wiring_view
from .receiver.capacitance import Capacitance
from .receiver.dark_ring import DarkRing
from .receiver.figures import Figures
from .receiver.inverter import STAGES, Inverter
from .receiver.locked_cycle import LockedCycle
from .receiver.numerics import ModelError
from .receiver.pump import Pump
from .receiver.table import Devices
from .receiver.third_stage import ThirdStage

# what the rest of the code reads from the model
from .receiver.dark_ring import FLOOR_V
from .receiver.equations import (EQUATIONS, FALL_LEVEL_OVER_TIME, FUNCTIONS, SCALAR, c, c_tail, conductance, elapsed,
                                 i_dac, i_pre, photo, q, v_tail, v_top)
from .receiver.inverter import trip_point
from .receiver.numerics import interpolate, root, spaced
from .receiver.stimulus import (BOLTZMANN_T, CHARGE_C, OUT_LOAD_F, PERIOD_S, PHOTODIODE_F, PULSE_HALF_S, pulse_charge,
                                pulse_charge_at, pulse_current, pulse_current_at)


def mismatch_roles(view):
    """Every role that a mismatch may name: the view's devices, and INV1 and INV2 apart."""
    roles = set(view.devices) if hasattr(view, "devices") else set()
    return roles | {(stage, kind) for stage in STAGES for kind in ("n", "p")}


class Receiver(Inverter, Capacitance, Pump, ThirdStage, DarkRing, LockedCycle, Figures):
    """The receiver of one sizing view at one corner."""

    def __init__(self, view, table, corner, cache=None, wiring=None, mismatch=None):
        """One cache serves receivers on one device table, which its keys do not name.

        wiring maps each timing net to its wiring capacitance in F; without it the model takes the
        estimates that the committed sizing view was sized with. mismatch maps a device's role to its
        threshold shift in V (positive raises the threshold's magnitude) and its current factor; the roles
        are the view's (cell, name) pairs, with ("inv1", kind) and ("inv2", kind) for the first two
        inverters and the DAC unit's roles shifting every unit together. A receiver with mismatch keeps a
        cache of its own, since the cache's keys do not name it.
        """
        self.mismatch = dict(mismatch or {})
        unknown = [role for role in self.mismatch if role not in mismatch_roles(view)]
        if unknown:
            raise ModelError(f"no device has the role {unknown[0]!r}")
        if self.mismatch:
            cache = None
        self.view = view
        self.wiring = dict(wiring_view.ESTIMATE if wiring is None else wiring)
        missing = [net for net in wiring_view.NETS if net not in self.wiring]
        if missing:
            raise ModelError(f"the wiring has no figure for {', '.join(missing)}")
        self.cache = {} if cache is None else cache
        self.devices = Devices(table, corner)
        self.corner = corner
        self.vdd = self.devices.vdd
        self.weights = view.weights
        self._inverter()
        self._capacitance()
        self._delay_tables()
        self._bias()
        self._grids()
        self._pump_grids()
        self._reset_device()

        # everything a locked cycle reads, so that receivers that differ only elsewhere share their locks
        arrays = (self.vauto_grid, self.precharge_grid, self.level_grid, self.recharge_grid, self.discharge_grid,
                  self.duty_grid, self.delay_rise_table, self.delay_fall_table, self.lag_rise_table,
                  self.lag_fall_table, self.delay_step_table, self.lag_step_table)
        self.identity = (self.vdd, self.vm, self.c_in, self.c_tail, self.g_reset, self.reset_gate, tuple(self.weights),
                         *(np.ascontiguousarray(array, dtype=float).tobytes() for array in (*arrays, self._saturation)))

        # and what the rise before the fall reads, where the pulse or the ring leads
        self._rise_identity = (self.c_in, self.vm, self.delay_step_table.tobytes(), self.lag_step_table.tobytes(),
                               self.delay_rise_table.tobytes(), self.lag_rise_table.tobytes())

    def device(self, cell, name):
        return self.view.device(cell, name)

    def geometry(self, *devices):
        return tuple((device.kind, device.w, device.l) for device in (self.device(*name) for name in devices))

    def current(self, cell, name, vgs, vds):
        device = self.device(cell, name)
        if (cell, name) in self.mismatch:
            shift, factor = self.mismatch[cell, name]
            return factor * self.devices.current(device.kind, device.w, device.l, np.asarray(vgs) - shift, vds)
        return self.devices.current(device.kind, device.w, device.l, vgs, vds)
