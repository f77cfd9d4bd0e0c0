"""The ring running free, without pulses."""

import math

import numpy as np

from .equations import FALL_LEVEL_OVER_TIME, FUNCTIONS, SCALAR
from .numerics import ModelError, root

# rounds of the tail's voltage, and the floor of v(in) and the tail
TAIL_ROUNDS = 4
FLOOR_V = 0.02

# the reset device's current on a uniform grid of gate and drain voltages, and how closely the tail
# halfway down to Vm is found
SATURATION_STEP_V = 0.025
SATURATION_TOLERANCE_V = 1e-6
SATURATION_SCALE = 1 / SATURATION_STEP_V


class DarkRing:
    """The dark ring's falling edge, period and frequency."""

    def _reset_device(self):
        """The reset device's current on a grid over its gate and drain voltages."""
        count = int(round(self.vdd / SATURATION_STEP_V)) + 1
        steps = np.arange(count) * SATURATION_STEP_V
        gates, drains = np.meshgrid(steps, steps, indexing="ij")
        grid = self.current("front_end", "reset", gates.ravel(), drains.ravel()).reshape(gates.shape)
        self._saturation = grid.tolist()
        self._saturation_last = count - 1.000001

        # halfway between the precharge switch turning off and vdd, where `reset` spends the fall
        switch, reset = self.device("precharge", "switch"), self.device("front_end", "reset")
        self.reset_gate = self.vdd - float(self.devices.data("p", switch.l)["vth"]) / 2
        self.reset_threshold = float(self.devices.data("n", reset.l)["vth"])

    def saturated(self, gate, drain):
        """The reset device's current, bilinear in the grid."""
        grid, last = self._saturation, self._saturation_last
        across = gate * SATURATION_SCALE
        down = drain * SATURATION_SCALE
        across = 0.0 if across < 0.0 else (last if across > last else across)
        down = 0.0 if down < 0.0 else (last if down > last else down)
        row, column = int(across), int(down)
        across -= row
        down -= column
        low, high = grid[row], grid[row + 1]
        return ((1 - across) * (low[column] + down * (low[column + 1] - low[column]))
                + across * (high[column] + down * (high[column + 1] - high[column])))

    def falling(self, top, tail, i_dac):
        """Time from `reset` rising to `in` crossing Vm, the slope there, and v(in) and the tail's voltage.

        Down to Vm the reset device runs in saturation, and its current at the middle of the drop, with the
        tail where it has risen to by then, carries `in` down along a straight line while the tail takes
        what the units do not. Below Vm the device leaves saturation, and `in` and the tail share their
        charge through its conductance while the units drain both.
        """
        c, c_tail, vm, g_reset = self.c_in, self.c_tail, self.vm, self.g_reset
        tail_level_at = SCALAR["tail_level"]
        if top != top:
            raise ModelError(f"{self.corner}: v(in) is NaN at the top of the falling edge")
        if top <= vm:
            return self.shared(top, tail, i_dac)

        # The tail halfway down is where the charge that the units leave has lifted it by then, and the
        # device's current falls as the tail rises, so the two meet at one point. A
        # small tail reaches the device's cutoff before `in` reaches Vm, and the charge is then shared
        # through the device's conductance, as below Vm.
        cutoff = self.reset_gate - self.reset_threshold
        span = (top - vm) * c / (2 * c_tail)
        gate, drain, saturated = self.reset_gate, (top + vm) / 2, self.saturated

        def excess(middle):
            current = saturated(gate - middle, drain - middle)
            lifted = (1 - i_dac / current) * span if current > i_dac else 0.0
            return tail + lifted - middle

        if tail >= cutoff or excess(cutoff) >= 0:
            return self.shared(top, tail, i_dac)
        middle = tail if excess(tail) <= 0 else root(excess, tail, cutoff, SATURATION_TOLERANCE_V)
        current = saturated(gate - middle, drain - middle)
        if not current > 0:
            return self.shared(top, tail, i_dac)
        cross = (top - vm) * c / current
        lifted = max(tail + (current - i_dac) * cross / c_tail, FLOOR_V)
        if lifted >= cutoff:
            return self.shared(top, tail, i_dac)
        fall_level = FALL_LEVEL_OVER_TIME(vm, lifted, i_dac, g_reset, c, c_tail)

        def level(t):
            if t <= cross:
                return max(top - current * t / c, FLOOR_V)
            return max(fall_level(t - cross), FLOOR_V)

        def tail_level(t):
            if t <= cross:
                return max(tail + (current - i_dac) * t / c_tail, FLOOR_V)
            return max(tail_level_at(vm, lifted, t - cross, i_dac, g_reset, c, c_tail), FLOOR_V)

        return cross, -current / c, level, tail_level

    def shared(self, top, tail, i_dac):
        """The falling edge with the reset device as one conductance all the way."""
        c, c_tail, vm, g_reset = self.c_in, self.c_tail, self.vm, self.g_reset
        fall_level = FALL_LEVEL_OVER_TIME(top, tail, i_dac, g_reset, c, c_tail)
        tail_level_at, fall_slope = SCALAR["tail_level"], SCALAR["fall_slope"]

        def level(t):
            return max(fall_level(t), FLOOR_V)

        def tail_level(t):
            return max(tail_level_at(top, tail, t, i_dac, g_reset, c, c_tail), FLOOR_V)

        if top <= vm:
            return 0.0, fall_slope(top, tail, 0.0, i_dac, g_reset, c, c_tail), level, tail_level

        def above_vm(t):
            value = fall_level(t) - vm
            if value != value:
                raise ModelError(f"{self.corner}: v(in) is NaN {t:g} s into the falling edge")
            return value

        latest = 2 * (top - vm) * (c + c_tail) / i_dac + 1e-12
        while fall_level(latest) > vm:
            latest *= 2
        cross = root(above_vm, 0.0, latest, 1e-16)
        return cross, fall_slope(top, tail, cross, i_dac, g_reset, c, c_tail), level, tail_level

    def dark_cycle(self, vauto, code):
        """Period of the dark ring and the time `reset` stays high in it."""
        i_pre, i_dac = self.i_pre(vauto), self.i_dac(vauto, code)
        if i_pre <= 0 or i_dac <= 0:
            return math.inf, 0.0
        c, vdd, vm = self.c_in, self.vdd, self.vm
        slope = FUNCTIONS["slope_rise"](i_pre, 0.0, c)
        rise_delay, rise_lag = self.delay(slope), self.lag(slope)
        rise = rise_delay + rise_lag
        top = vm + float(FUNCTIONS["overshoot"](i_pre, rise, c, vdd, vm))
        tail = FLOOR_V
        for _ in range(TAIL_ROUNDS):
            cross, slope, level, tail_level = self.falling(top, tail, i_dac)
            fall_delay = self.delay(slope)
            fall = fall_delay + self.lag(slope)
            low = level(cross + fall)
            recharge = c * (vm - low) / self.i_recharge(vauto, low)
            settled = max(float(FUNCTIONS["tail_sink"](tail_level(cross + fall), i_dac, recharge + rise, self.c_tail)),
                          FLOOR_V)
            if settled == tail:
                break
            tail = settled
        period = float(FUNCTIONS["dark_period"](rise, cross, fall, low, self.i_recharge(vauto, low), c, vm))
        return period, rise_lag + cross + fall_delay

    def dark_period(self, vauto, code):
        return self.dark_cycle(vauto, code)[0]

    def dark_frequency(self, vauto, code):
        return 1 / self.dark_period(vauto, code)
