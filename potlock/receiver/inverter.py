"""Trip point of the inverter and the delays of INV1 and INV2."""

import numpy as np

from .equations import (CALL_STAGES, INV1_ALONE, NODE_ARGUMENTS, NODE_CALLS, NODE_FUNCTIONS, NODES, RESET_CALLS,
                        STAGES, inverter_nodes)
from .numerics import ModelError, bisect, exponential, interpolate
from .stimulus import PULSE_HALF_S, pulse_charge

# ramps of `in` for the delay table, V/s
DELAY_SLOPES = np.geomspace(0.1e9, 200e9, 17)
DELAY_START_V = 0.2
DELAY_STEP_S = 0.25e-12

# pulses for the lit delay: from STEP_START_V below Vm to these heights above it, V
STEP_START_V = 0.1
STEP_LEVELS = np.geomspace(0.03, 0.9, 12)
LOG_SLOPES = np.log(DELAY_SLOPES).tolist()
LOG_LEVELS = np.log(STEP_LEVELS).tolist()


def trip_point(table, n, p):
    """Input voltage at which an inverter's output equals its input."""
    vdd = table.vdd
    return float(bisect(lambda v: table.current("n", n.w, n.l, v, v)
                        - table.current("p", p.w, p.l, vdd - v, vdd - v), 0.0, vdd))


class Inverter:
    """INV1 and INV2: the trip point, and the delay tables from integrating both stages."""

    def stage_current(self, stage, kind, vgs, vds):
        """Current of INV1's or INV2's device of this kind, with its own mismatch."""
        if (stage, kind) in self.mismatch:
            shift, factor = self.mismatch[stage, kind]
            return factor * self.current("inverter", kind, np.asarray(vgs) - shift, vds)
        return self.current("inverter", kind, vgs, vds)

    def stage_functions(self, stage):
        return (lambda vgs, vds: self.stage_current(stage, "n", vgs, vds),
                lambda vsg, vsd: self.stage_current(stage, "p", vsg, vsd))

    # trip point and gain of the inverter

    def _inverter(self):
        vdd = self.vdd
        n, p = self.device("inverter", "n"), self.device("inverter", "p")
        if ("inv1", "n") in self.mismatch or ("inv1", "p") in self.mismatch:
            self.vm = float(bisect(lambda v: self.stage_current("inv1", "n", v, v)
                                   - self.stage_current("inv1", "p", vdd - v, vdd - v), 0.0, vdd))
        else:
            self.vm = trip_point(self.devices, n, p)
        self.gm = float(self.devices.transconductance("n", n.w, n.l, self.vm, self.vm)
                        + self.devices.transconductance("p", p.w, p.l, vdd - self.vm, vdd - self.vm))

    # delays of INV1 and INV2

    def _delay_tables(self):
        key = ("delays", self.corner, round(self.c_n1 * 1e21), round(self.c_reset * 1e21), self.vm, self.gm,
               self.geometry(("inverter", "n"), ("inverter", "p"), ("precharge", "switch"), ("front_end", "reset")))
        if key not in self.cache:
            self.cache[key] = self._delays()
        (self.delay_rise_table, self.delay_fall_table, self.lag_rise_table, self.lag_fall_table,
         self.delay_step_table, self.lag_step_table) = self.cache[key]

        # the tables as lists, for interpolate
        self._log_delay_rise = np.log(self.delay_rise_table).tolist()
        self._log_delay_fall = np.log(self.delay_fall_table).tolist()
        self._log_delay_step = np.log(self.delay_step_table).tolist()
        self._lag_rise, self._lag_fall = self.lag_rise_table.tolist(), self.lag_fall_table.tolist()
        self._lag_step = self.lag_step_table.tolist()

    def _delays(self):
        """Crossing delay against the slope of `in`, rising and falling, by integrating INV1 and INV2."""
        n, p = self.device("inverter", "n"), self.device("inverter", "p")
        table, vdd, vm = self.devices, self.vdd, self.vm

        def n_function(vgs, vds):
            return table.current("n", n.w, n.l, vgs, vds)

        def p_function(vsg, vsd):
            return table.current("p", p.w, p.l, vsg, vsd)

        node_n1, node_reset = inverter_nodes(n_function, p_function)
        staged = any(role[0] in STAGES for role in self.mismatch)
        if staged:
            node_n1 = inverter_nodes(*self.stage_functions("inv1"))[0]
            node_reset = inverter_nodes(*self.stage_functions("inv2"))[1]

        # ramps both ways, then pulses that lift `in` from below Vm to a level above it and leave it there
        count, steps = len(DELAY_SLOPES), len(STEP_LEVELS)
        slopes = np.concatenate([DELAY_SLOPES, -DELAY_SLOPES, np.full(steps, 1.0)])
        pulsed = np.arange(len(slopes)) >= 2 * count
        heights = np.concatenate([np.zeros(2 * count), STEP_LEVELS])
        start = np.where(pulsed, vm - STEP_START_V, vm - np.sign(slopes) * DELAY_START_V)
        lead = np.where(pulsed, 0.0, DELAY_START_V / np.abs(slopes))

        def drive(at):
            ramp = start + slopes * at
            lifted = start + (STEP_START_V + heights) * pulse_charge(at, 1.0)
            return np.clip(np.where(pulsed, lifted, ramp), 0.0, vdd)

        # the pulse crosses Vm where its delivered share reaches the gap below Vm
        share = STEP_START_V / (STEP_START_V + heights[pulsed])
        pulse_cross = np.where(share <= 0.5, np.sqrt(2 * share), 2 - np.sqrt(2 * (1 - share))) * PULSE_HALF_S
        lead = lead.copy()
        lead[pulsed] = pulse_cross

        n1 = bisect(lambda v: -node_n1(start, v, 0.0, 1.0, 1.0, vdd), np.zeros_like(start), np.full_like(start, vdd))
        reset = bisect(lambda v: -node_reset(start, n1, v, 1.0, 1.0, vdd), np.zeros_like(start), np.full_like(start, vdd))
        rising = slopes > 0

        # reset at half the supply, then where the precharge switch turns off (rising) or the reset device (falling)
        switch = self.device("precharge", "switch")
        reset_device = self.device("front_end", "reset")
        levels = [np.full(slopes.shape, vdd / 2),
                  np.where(rising, vdd - float(table.data("p", switch.l)["vth"]),
                           float(table.data("n", reset_device.l)["vth"]))]
        crossed = [np.full(slopes.shape, np.nan) for _ in levels]

        # every current of the node equations in one look-up, each call over all lanes, or those of INV2 alone
        devices = {"I_n": ("n", n.w, n.l), "I_p": ("p", p.w, p.l)}
        lanes = len(slopes)
        stacked = table.stack([devices[name] for name, _ in NODE_ARGUMENTS], lanes)
        reset_stacked = table.stack([devices[NODE_ARGUMENTS[index][0]] for index in RESET_CALLS], lanes)

        # each call's threshold shift and current factor, by the stage it belongs to
        shifts = [self.mismatch.get((CALL_STAGES[index], NODE_ARGUMENTS[index][0][-1].lower()), (0.0, 1.0))
                  for index in range(len(NODE_CALLS))]

        def currents(v, n1_now, reset_now, calls, stacked):
            inputs = [NODE_ARGUMENTS[index][1](v, n1_now, reset_now, vdd) for index in calls]
            gates = [gate for gate, _ in inputs]
            if staged:
                gates = [gate - shifts[index][0] for gate, index in zip(gates, calls)]
            found = table.lookup(stacked[0], stacked[1], np.concatenate(gates),
                                 np.concatenate([drain for _, drain in inputs]), stacked[2])
            values = [None] * len(NODE_CALLS)
            for part, index in enumerate(calls):
                values[index] = found[part * lanes:(part + 1) * lanes]
                if staged:
                    values[index] = values[index] * shifts[index][1]
            return values

        def derivative(v, n1_now, reset_now):
            values = currents(v, n1_now, reset_now, range(len(NODE_CALLS)), stacked)
            return [function(*values, self.c_n1, self.c_reset) for function in NODE_FUNCTIONS]

        def reset_derivative(v, n1_now, reset_now):
            values = currents(v, n1_now, reset_now, RESET_CALLS, reset_stacked)
            return NODE_FUNCTIONS[NODES.index("node_reset")](*values, self.c_n1, self.c_reset)

        # slow ramps take longer steps, as their nodes move slowly
        step = DELAY_STEP_S * np.sqrt(np.maximum(1.0, np.where(pulsed, 1.0, 2e9 / np.abs(slopes))))
        time = np.zeros_like(slopes)

        # INV1's drive and node at each step's second stage and end, as far as a receiver has stepped them
        key = ("inv1 path", self.corner, vm, self.c_n1, self.geometry(("inverter", "n"), ("inverter", "p")))
        path = self.cache.setdefault(key, []) if INV1_ALONE else []

        # each step starts where the last one's second stage looked, so its drive is known already
        now = drive(time)
        steps_done = 0
        while np.isnan(crossed[-1]).any():
            if (time > lead + 5e-9).any():
                raise ModelError(f"{self.corner}: reset never switched in the delay table")
            if steps_done < len(path):
                later, n1_middle, new_n1 = path[steps_done]
                first_reset = reset_derivative(now, n1, reset)
                second_reset = reset_derivative(later, n1_middle, reset + step * first_reset)
            else:
                later = drive(time + step)
                first = derivative(now, n1, reset)
                n1_middle = n1 + step * first[0]
                second = derivative(later, n1_middle, reset + step * first[1])
                new_n1 = n1 + step * (first[0] + second[0]) / 2
                first_reset, second_reset = first[1], second[1]
                path.append((later, n1_middle, new_n1))
            steps_done += 1
            new_reset = reset + step * (first_reset + second_reset) / 2
            for index, level in enumerate(levels):
                passed = np.isnan(crossed[index]) & np.where(rising, new_reset >= level, new_reset <= level)
                if passed.any():
                    fraction = (level - reset) / np.where(new_reset == reset, 1.0, new_reset - reset)
                    crossed[index] = np.where(passed, time + fraction * step, crossed[index])
            n1, reset, time, now = new_n1, new_reset, time + step, later

        delays = crossed[0] - lead
        lags = np.maximum(crossed[1] - crossed[0], 0.0)
        return (delays[:count], delays[count:2 * count], lags[:count], lags[count:2 * count],
                delays[2 * count:], lags[2 * count:])

    def delay(self, slope):
        """Delay from `in` crossing Vm to `reset` crossing half the supply, for a ramp of this slope in V/s."""
        table = self._log_delay_rise if slope > 0 else self._log_delay_fall
        size = min(max(abs(slope), DELAY_SLOPES[0]), DELAY_SLOPES[-1])
        return exponential(interpolate(float(np.log(size)), LOG_SLOPES, table))

    def delay_lit(self, height):
        """Delay from `in` crossing Vm to `reset` at half the supply when a pulse lifts `in` this far above Vm."""
        size = float(np.log(min(max(height, STEP_LEVELS[0]), STEP_LEVELS[-1])))
        return (exponential(interpolate(size, LOG_LEVELS, self._log_delay_step)),
                interpolate(size, LOG_LEVELS, self._lag_step))

    def lag(self, slope):
        """Time from `reset` at half the supply until the branch it turns off stops conducting."""
        table = self._lag_rise if slope > 0 else self._lag_fall
        size = min(max(abs(slope), DELAY_SLOPES[0]), DELAY_SLOPES[-1])
        return interpolate(float(np.log(size)), LOG_SLOPES, table)

    def switching(self, slope):
        """delay and lag of one slope together."""
        size = float(np.log(min(max(abs(slope), DELAY_SLOPES[0]), DELAY_SLOPES[-1])))
        delays, lags = (self._log_delay_rise, self._lag_rise) if slope > 0 else (self._log_delay_fall, self._lag_fall)
        return exponential(interpolate(size, LOG_SLOPES, delays)), interpolate(size, LOG_SLOPES, lags)
