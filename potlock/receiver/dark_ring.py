"""The ring running free, without pulses."""

import math

from .equations import FALL_LEVEL_OVER_TIME, FUNCTIONS, SCALAR
from .numerics import ModelError, root

# rounds of the tail's voltage, and the floor of v(in) and the tail
TAIL_ROUNDS = 4
FLOOR_V = 0.02


class DarkRing:
    """The dark ring's falling edge, period and frequency."""

    def falling(self, top, tail, i_dac):
        """Time from `reset` rising to `in` crossing Vm, the slope there, and v(in) and the tail's voltage."""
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
