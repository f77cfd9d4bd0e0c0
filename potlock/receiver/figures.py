"""Figures of a locked cycle."""

import math

import numpy as np

from .equations import FUNCTIONS
from .numerics import ModelError
from .stimulus import BOLTZMANN_T, CHARGE_C, pulse_charge

# start-up: vauto within this band of its lock counts as settled, stepped this finely from 0 V
SETTLE_BAND_V = 0.010
SETTLE_STEP_V = 0.002

# span above threshold over which a gate's channel forms
INVERSION_SPAN_V = 0.15


class Figures:
    """Waveform, supply current, jitter, ripple, settling and the least charge of a locked cycle."""

    def waveform(self, state, points=400):
        """v(in) over one locked period, from the pulse's arrival."""
        c = self.c_in
        t = np.linspace(0.0, state["period"], points, endpoint=False)
        before = state["start"] + (state["i_pre"] * t + pulse_charge(t, state["charge"])) / c
        _, _, level, _ = self.falling(state["top"], state["tail"], state["i_dac"])
        high = np.array([level(max(moment - state["switched"], 0.0)) for moment in t])
        low = state["low"] + state["i_recharge"] * (t - state["released"]) / c
        return t, np.select([t < state["switched"], t < state["released"]], [before, high], low)

    def supply_current(self, state):
        """Mean supply current while locked."""
        period, vdd = state["period"], self.vdd
        high = state["reset_fall"] - state["reset_rise"]
        precharge = state["i_pre"] * (period - high) / period
        switching = vdd * (self.c_n1 + self.c_reset + self.c_out_b + self.c_out) / period
        _, v_in = self.waveform(state)
        crowbar = np.mean(np.minimum(self.current("inverter", "n", v_in, vdd / 2),
                                     self.current("inverter", "p", vdd - v_in, vdd / 2)))
        charging = float(np.interp(state["vauto"], self.vauto_grid, self.charging_grid)) * high / period
        return float(precharge + switching + crowbar + charging + self.i_reference + self.i_mirror)

    def jitter(self, state):
        """Input-referred kT/C noise on `in` over the lit slope, in s rms."""
        noise = math.sqrt(BOLTZMANN_T / self.c_in)
        return float(FUNCTIONS["jitter"](noise, state["i_pre"], state["photo_at_rise"], self.c_in))

    def charge_vauto(self, vauto):
        """Charge on `vauto` at this voltage from 0 V, with each gate off below its threshold and on above."""
        table = self.devices
        cap, source = self.device("vauto_cap", "cap"), self.device("precharge", "source")
        cap_data, source_data = table.data("n", cap.l), table.data("p", source.l)
        threshold = float(cap_data["vth"])

        # the channel forms over about INVERSION_SPAN_V above threshold, so the gate's capacitance climbs
        # from its off value to its on value across that span
        above = max(vauto - threshold, 0.0)
        climbed = above * above / (2 * INVERSION_SPAN_V) if above < INVERSION_SPAN_V else above - INVERSION_SPAN_V / 2
        off, on = float(cap_data["cgg_off"]), float(cap_data["cgg_on"])
        charge = cap.w * (off * vauto + (on - off) * climbed)

        # the precharge source is on while vauto sits a threshold below vdd
        off_above = self.vdd - float(source_data["vth"])
        charge += source.w * (float(source_data["cgg_on"]) * min(vauto, off_above)
                              + float(source_data["cgg_off"]) * max(vauto - off_above, 0.0))
        return charge + self.c_vauto_fixed * vauto

    def ramp_time(self, vauto):
        """Time for the charging pump alone to lift `vauto` from 0 V to this value."""
        charging = float(np.interp(vauto / 2, self.vauto_grid, self.charging_grid))
        return float(FUNCTIONS["ramp"](self.charge_vauto(vauto), charging))

    def ripple(self, state):
        charging = float(np.interp(state["vauto"], self.vauto_grid, self.charging_grid))
        return float(FUNCTIONS["ripple"](charging, state["reset_fall"] - state["reset_rise"], self.c_vauto))

    def settling(self, code, band=SETTLE_BAND_V, step=SETTLE_STEP_V):
        """Time for the duty loop to carry `vauto` from 0 V to within band of its lock, or None without lock."""
        state = self.lock(code)
        if state is None:
            return None
        target = state["vauto"] - band
        elapsed, vauto = 0.0, 0.0
        while vauto < target:
            upper = min(vauto + step, target)
            current = self.pump_net((vauto + upper) / 2, code)
            if current <= 0:
                raise ModelError(f"{self.corner}: the pump's net current stalls at vauto {vauto:.3f} V, below the "
                                 f"lock at {state['vauto']:.3f} V")
            elapsed += (self.charge_vauto(upper) - self.charge_vauto(vauto)) / current
            vauto = upper
        return elapsed

    def startup_peak(self, charge=CHARGE_C):
        """Peak of `in` at cold start: a pulse landing on the top of the dark swing with `vauto` at 0 V."""
        i_pre = self.i_pre(0.0)
        rise = self.delay(FUNCTIONS["slope_rise"](i_pre, 0.0, self.c_in))
        top = self.vm + float(FUNCTIONS["overshoot"](i_pre, rise, self.c_in, self.vdd, self.vm))
        return top + float(FUNCTIONS["swing"](charge, self.c_in))

    def least_charge(self, code, highest=CHARGE_C, steps=12):
        """Least charge per pulse for which the model still finds lock at this code."""
        if self.lock(code, highest) is None:
            return None
        low, high = 0.0, highest
        for _ in range(steps):
            middle = (low + high) / 2
            if self.lock(code, middle) is None:
                low = middle
            else:
                high = middle
        return high
