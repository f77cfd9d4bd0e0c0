"""Bias reference and charge pump."""

import math

import numpy as np

from .numerics import bisect


class Pump:
    """The bias reference, and the charge pump that it biases on `vauto`."""

    def _bias(self):
        vdd = self.vdd
        self.v_nbias = float(bisect(lambda v: self.current("bias", "ndiode", v, v)
                                    - self.current("bias", "load", vdd, vdd - v), 0.0, vdd))
        self.i_reference = float(self.current("bias", "ndiode", self.v_nbias, self.v_nbias))
        self.v_pbias = float(bisect(lambda v: self.current("bias", "nmirror", self.v_nbias, v)
                                    - self.current("bias", "pdiode", vdd - v, vdd - v), 0.0, vdd))
        self.i_mirror = float(self.current("bias", "nmirror", self.v_nbias, self.v_pbias))

    def _pump_grids(self):
        key = ("pump", self.corner, self.v_nbias, self.v_pbias,
               self.geometry(("charge_pump", "psource"), ("charge_pump", "pswitch"), ("charge_pump", "nswitch"),
                             ("charge_pump", "nsource")))
        if key not in self.cache:
            self.cache[key] = self.pump(self.vauto_grid)
        self.charging_grid, self.discharging_grid = self.cache[key]
        self.duty_grid = self.discharging_grid / (self.charging_grid + self.discharging_grid)

    def pump(self, vauto):
        """Charging and discharging currents of the pump at this `vauto`, each switch at its rail."""
        vdd, vauto = self.vdd, np.asarray(vauto, dtype=float)
        middle_p = bisect(lambda v: self.current("charge_pump", "psource", v - self.v_pbias, v - vauto)
                          - self.current("charge_pump", "pswitch", vdd, vdd - v),
                          vauto, np.full_like(vauto, vdd))
        charging = self.current("charge_pump", "pswitch", vdd, vdd - middle_p)
        middle_n = bisect(lambda v: self.current("charge_pump", "nswitch", vdd, v)
                          - self.current("charge_pump", "nsource", self.v_nbias - v, vauto - v),
                          np.zeros_like(vauto), vauto)
        discharging = self.current("charge_pump", "nswitch", vdd, middle_n)
        return charging, discharging

    def duty_target(self, vauto):
        """Share of the period with `out` high at which the pump's charge balances."""
        charging, discharging = self.pump(vauto)
        return discharging / (charging + discharging)

    def pump_net(self, vauto, code):
        """The pump's mean current into `vauto` at this `vauto`, with the locked cycle's duty where the model
        finds one and the dark ring's elsewhere."""
        state = self.cycle(vauto, code)
        if state is None:
            period, high = self.dark_cycle(vauto, code)
            duty = high / period if math.isfinite(period) else 0.0
        else:
            duty = state["duty"]
        charging = float(np.interp(vauto, self.vauto_grid, self.charging_grid))
        discharging = float(np.interp(vauto, self.vauto_grid, self.discharging_grid))
        return duty * charging - (1 - duty) * discharging
