"""Bias reference and charge pump."""

import math

import numpy as np

from .numerics import bisect
from .stimulus import CHARGE_C, PERIOD_S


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

    def unlocked_duty(self, vauto, code, charge=CHARGE_C, period=PERIOD_S):
        """Duty of the ring where the pulses do not lock it.

        The pulses land at every phase of the ring, so on average their current adds to the precharge's,
        and the reset branch, whose mean current over the high phase the dark ring gives, takes both out
        over a longer high phase.
        """
        dark, high = self.dark_cycle(vauto, code)
        if not math.isfinite(dark) or high <= 0:
            return 0.0
        i_pre = self.i_pre(vauto)
        share = high / dark
        discharge = i_pre * (1 - share) / share
        return min((i_pre + charge / period) / (i_pre + discharge), 1.0)

    def pump_net(self, vauto, code):
        """The pump's mean current into `vauto` at this `vauto`, with the locked cycle's duty where the model
        finds one and the unlocked ring's elsewhere."""
        state = self.cycle(vauto, code)
        duty = self.unlocked_duty(vauto, code) if state is None else state["duty"]
        charging = float(np.interp(vauto, self.vauto_grid, self.charging_grid))
        discharging = float(np.interp(vauto, self.vauto_grid, self.discharging_grid))
        return duty * charging - (1 - duty) * discharging
