"""One period of lock to the pulse train."""

import numpy as np
from scipy.optimize import brentq

from .dark_ring import FLOOR_V, TAIL_ROUNDS
from .equations import FUNCTIONS
from .numerics import ModelError, root, spaced
from .stimulus import CHARGE_C, PERIOD_S, PULSE_HALF_S, pulse_charge_at, pulse_current_at


# how far above Vm the ring may have carried `in` when the pulse lands
LEAD_SPAN_V = 0.3


class LockedCycle:
    """The locked cycle, and the lock where its duty meets the pump's balance."""

    def cycle(self, vauto, code, charge=CHARGE_C, period=PERIOD_S):
        """One period of lock with the pulse arriving at t = 0, or None where the model finds no lock."""
        i_pre, i_dac = self.i_pre(vauto), self.i_dac(vauto, code)
        if i_pre <= 0 or i_dac <= 0:
            return None
        c, c_tail, vm = self.c_in, self.c_tail, self.vm

        def crossing_up(start):
            need = (vm - start) * c

            def short(t):
                value = i_pre * t + pulse_charge_at(t, charge) - need
                if value != value:
                    raise ModelError(f"{self.corner}: the charge on `in` is NaN {t:g} s into the period")
                return value

            if i_pre * period + charge <= need:
                return None
            return root(short, 0.0, period, 1e-16)

        def rise(start):
            if start >= vm:
                return lead(start)
            rise_cross = crossing_up(start)
            if rise_cross is None:
                return None
            photo_at_rise = pulse_current_at(rise_cross, charge)
            slope_lit = FUNCTIONS["slope_rise"](i_pre, photo_at_rise, c)

            # after the pulse `in` sits this far above Vm, and INV1's drive follows from that height
            height = start + (charge + i_pre * 2 * PULSE_HALF_S) / c - vm
            delay, lag = self.delay_lit(height)
            reset_rise = rise_cross + delay
            switched = reset_rise + lag

            # the whole pulse lands before `in` falls back to Vm
            top = start + (i_pre * switched + charge) / c
            return rise_cross, photo_at_rise, slope_lit, reset_rise, switched, top

        def lead(start):
            """The rise where the ring crossed Vm before the pulse and INV1 is still switching when it lands.

            The pulse lifts `in` and speeds INV1, so `reset` rises after the pulse's own delay or the dark
            ring's, whichever ends first; where the dark ring's edge came before the pulse, the pulse lands
            in the high phase and does not lead this cycle.
            """
            slope_dark = FUNCTIONS["slope_rise"](i_pre, 0.0, c)
            crossed = -(start - vm) * c / i_pre
            dark_delay, dark_lag = self.switching(slope_dark)
            if crossed + dark_delay <= 0:
                return None
            height = start + (charge + i_pre * 2 * PULSE_HALF_S) / c - vm
            delay, lag = self.delay_lit(height)
            if crossed + dark_delay < delay:
                delay, lag = crossed + dark_delay, dark_lag
            switched = delay + lag
            top = start + (i_pre * switched + charge) / c
            return crossed, 0.0, slope_dark, delay, switched, top

        # The rise reads neither the code nor the reset branch, and every code scans the same starts at the
        # same vauto, so the rises are kept in the cache. Within the cycle, brentq starts from two starts
        # the scan has run already.
        rises = self.cache.setdefault(("rises", self._rise_identity, i_pre, charge, period), {})
        runs = {}

        def run(start, tail):
            if (start, tail) in runs:
                return runs[start, tail]
            if start not in rises:
                rises[start] = rise(start)
            if rises[start] is None:
                runs[start, tail] = None
                return None
            rise_cross, photo_at_rise, slope_lit, reset_rise, switched, top = rises[start]
            cross, slope_fall, level, tail_level = self.falling(top, tail, i_dac)
            fall_cross = switched + cross
            delay, lag = self.switching(slope_fall)
            reset_fall = fall_cross + delay
            released = reset_fall + lag
            low = level(released - switched)
            i_recharge = self.i_recharge(vauto, low)
            end = low + i_recharge * max(period - released, 0.0) / c
            tail_end = max(float(FUNCTIONS["tail_sink"](tail_level(released - switched), i_dac,
                                                        max(period - released + switched, 0.0), c_tail)), FLOOR_V)
            runs[start, tail] = {"start": start, "end": end, "rise_cross": rise_cross, "reset_rise": reset_rise,
                                 "fall_cross": fall_cross, "reset_fall": reset_fall, "low": low, "i_pre": i_pre,
                                 "i_dac": i_dac, "slope_lit": slope_lit, "photo_at_rise": photo_at_rise,
                                 "slope_fall": slope_fall, "top": top, "tail": tail, "tail_end": tail_end,
                                 "switched": switched, "released": released, "i_recharge": i_recharge}
            return runs[start, tail]

        highest = min(vm + LEAD_SPAN_V, self.vdd - 1e-3)
        lowest = max(0.0, vm - (charge + i_pre * period) / c) + 1e-4
        if lowest >= highest:
            return None
        tail = FLOOR_V
        for _ in range(TAIL_ROUNDS):

            def gap(start):
                state = run(start, tail)
                return -1.0 if state is None else state["end"] - start

            # the lock nearest Vm: a lower start leaves a weaker lift and a slower INV1, and can close a
            # second, degenerate cycle near vss
            if gap(highest) > 0:
                return None
            starts = spaced(highest, lowest, 25)
            above = next((index for index, value in enumerate(starts) if gap(value) >= 0), None)
            if above is None:
                return None
            state = run(brentq(gap, starts[above], starts[above - 1], xtol=1e-7), tail)

            # a round that leaves the tail where it found it would only repeat itself
            if state["tail_end"] == tail:
                break
            tail = state["tail_end"]
        # locked only if the pulse lands before the edge it moves, and inside the period
        if state["reset_fall"] >= period or state["rise_cross"] > 2 * PULSE_HALF_S:
            return None
        state["vauto"] = vauto
        state["code"] = code
        state["charge"] = charge
        state["period"] = period
        state["duty"] = (state["reset_fall"] - state["reset_rise"]) / period
        state["margin_in"] = vm - state["start"]
        state["margin_reset"] = period - state["reset_fall"]
        state["peak"] = state["top"]
        return state

    def lock(self, code, charge=CHARGE_C, period=PERIOD_S, step=0.05):
        """Locked cycle at the vauto where the cycle's duty meets the pump's balance, or None.

        The cycle itself carries the charge balance on `in`: what the pulse and the precharge bring in
        one period, the reset branch takes out.
        """
        self.units(code)
        key = ("lock", self.identity, code, charge, period, step)
        if key not in self.cache:
            self.cache[key] = self._lock(code, charge, period, step)

        # callers may add to the state they get, so each gets its own copy
        state = self.cache[key]
        return None if state is None else dict(state)

    def _lock(self, code, charge, period, step):

        def balance(vauto):
            state = self.cycle(vauto, code, charge, period)
            if state is None:
                return None, None
            return state, state["duty"] - float(np.interp(vauto, self.vauto_grid, self.duty_grid))

        previous = None
        for vauto in np.arange(0.0, self.vdd + 1e-9, step):
            vauto = float(vauto)
            state, error = balance(vauto)
            if state is None:
                previous = None
                continue
            if previous is not None and previous[1] > 0 >= error:
                low, high = previous[0], vauto
                for _ in range(14):
                    middle = (low + high) / 2
                    found, middle_error = balance(middle)
                    if found is None:
                        return None
                    if middle_error > 0:
                        low = middle
                    else:
                        high, state = middle, found
                return state
            previous = (vauto, error)
        return None
