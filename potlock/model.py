"""Equation model of the injection-locked integrating receiver."""

import math

import numpy as np
import sympy as sp
from scipy.optimize import brentq

# photodiode and stimulus of the specification
PHOTODIODE_F = 10e-15
PERIOD_S = 500e-12
PULSE_HALF_S = 10e-12
CHARGE_C = 10e-15
OUT_LOAD_F = 10e-15
WIRE_IN_F = 0.5e-15
WIRE_VAUTO_F = 2e-15
BOLTZMANN_T = 1.380649e-23 * 300.15

# ramps of `in` for the delay table, V/s
DELAY_SLOPES = np.geomspace(0.1e9, 200e9, 17)
DELAY_START_V = 0.2
DELAY_STEP_S = 0.25e-12

# pulses for the lit delay: from STEP_START_V below Vm to these heights above it, V
STEP_START_V = 0.1
STEP_LEVELS = np.geomspace(0.03, 0.9, 12)

q, c, i_pre, i_dac, photo, noise = sp.symbols("Q C I_pre I_dac RP v_n", real=True)
delay_rise, delay_fall, vdd, vm = sp.symbols("d_r d_f V_dd V_m", positive=True)
v_in, v_n1, v_reset, c1, c2 = sp.symbols("v_in v_n1 v_reset C_n1 C_reset", positive=True)
c_tail, v_top, v_tail, v_from, elapsed = sp.symbols("C_tail v_top v_tail v_from t", positive=True)
conductance = sp.Symbol("G_reset", positive=True)
t_high, c_vauto, i_pump = sp.symbols("T_high C_vauto I_pump", positive=True)
n_current, p_current = sp.Function("I_n"), sp.Function("I_p")

# `in` leaves Vm at the precharge's current and settles towards vdd as the branch runs out of headroom
overshoot = (vdd - vm) * (1 - sp.exp(-i_pre * delay_rise / (c * (vdd - vm))))

# With `reset` high the reset device joins `in` to the DAC's tail, which the units pulled low while
# reset was off. The pair shares its charge through the device's conductance while the units drain both.
both = c + c_tail
settle = c * c_tail / (conductance * both)
offset = i_dac * c / (conductance * both)
mean = (c * v_top + c_tail * v_tail) / both - i_dac * elapsed / both
apart = offset + (v_top - v_tail - offset) * sp.exp(-elapsed / settle)
fall_level = mean + c_tail / both * apart
tail_level = mean - c / both * apart

# with `reset` low the units pull the tail towards vss until their drains run out of headroom
tail_sink = v_from * sp.exp(-i_dac * elapsed / (c_tail * v_from))

# dark ring: rise delay, discharge to Vm, fall delay, then the recharge from the low point
dark_period = delay_rise + elapsed + delay_fall + c * (vm - v_from) / i_pre

EQUATIONS = {
    "swing": q / c,
    "slope_rise": (i_pre + photo) / c,
    "fall_slope": sp.diff(fall_level, elapsed),
    # INV1 and INV2 with their loads, driven by the ramp on `in`
    "node_n1": (p_current(vdd - v_in, vdd - v_n1) - n_current(v_in, v_n1)) / c1,
    "node_reset": (p_current(vdd - v_n1, vdd - v_reset) - n_current(v_n1, v_reset)) / c2,
    "overshoot": overshoot,
    "fall_level": fall_level,
    "tail_level": tail_level,
    "tail_sink": tail_sink,
    "dark_period": dark_period,
    # the charge that lifts vauto to the locked value, over the pump's current halfway there
    "ramp": q / i_pump,
    "ripple": i_pump * t_high / c_vauto,
}
EQUATIONS["jitter"] = noise / sp.Abs(EQUATIONS["slope_rise"])

FALL = (v_top, v_tail, elapsed, i_dac, conductance, c, c_tail)
FUNCTIONS = {
    "swing": sp.lambdify((q, c), EQUATIONS["swing"], "numpy"),
    "slope_rise": sp.lambdify((i_pre, photo, c), EQUATIONS["slope_rise"], "numpy"),
    "fall_slope": sp.lambdify(FALL, EQUATIONS["fall_slope"], "numpy"),
    "jitter": sp.lambdify((noise, i_pre, photo, c), EQUATIONS["jitter"], "numpy"),
    "overshoot": sp.lambdify((i_pre, delay_rise, c, vdd, vm), overshoot, "numpy"),
    "fall_level": sp.lambdify(FALL, fall_level, "numpy"),
    "tail_level": sp.lambdify(FALL, tail_level, "numpy"),
    "tail_sink": sp.lambdify((v_from, i_dac, elapsed, c_tail), tail_sink, "numpy"),
    "dark_period": sp.lambdify((delay_rise, elapsed, delay_fall, v_from, i_pre, c, vm), dark_period, "numpy"),
    "ramp": sp.lambdify((q, i_pump), EQUATIONS["ramp"], "numpy"),
    "ripple": sp.lambdify((i_pump, t_high, c_vauto), EQUATIONS["ripple"], "numpy"),
}

TAIL_ROUNDS = 4
INVERSION_SPAN_V = 0.15
FLOOR_V = 0.02


def inverter_nodes(n_function, p_function):
    """Right-hand sides of the n1 and reset nodes with the inverter's currents bound."""
    modules = [{"I_n": n_function, "I_p": p_function}, "numpy"]
    arguments = (v_in, v_n1, v_reset, c1, c2, vdd)
    return (sp.lambdify(arguments, EQUATIONS["node_n1"], modules),
            sp.lambdify(arguments, EQUATIONS["node_reset"], modules))


class ModelError(ValueError):
    pass


def pulse_current(t, charge, half=PULSE_HALF_S):
    """Photocurrent of one triangular pulse starting at t = 0."""
    t = np.asarray(t, dtype=float)
    peak = charge / half
    rising = np.clip(t / half, 0, 1)
    falling = np.clip(2 - t / half, 0, 1)
    return np.where(t <= half, peak * rising, peak * falling) * (t >= 0) * (t <= 2 * half)


def pulse_charge(t, charge, half=PULSE_HALF_S):
    """Charge delivered by one pulse up to time t."""
    x = np.clip(np.asarray(t, dtype=float) / half, 0, 2)
    return charge * np.where(x <= 1, x * x / 2, 1 - (2 - x) ** 2 / 2)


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

    def data(self, kind, length):
        lengths = self.entry[kind]
        for key in lengths:
            if abs(float(key) - length) < 1e-9:
                return lengths[key]
        raise ModelError(f"device table has no {kind}MOS length {length:g} um")

    def current(self, kind, width, length, vgs, vds):
        """Drain current magnitude in A, bilinear in the table; vgs and vds as magnitudes."""
        key = (kind, float(length))
        if key not in self._grids:
            self._grids[key] = np.asarray(self.data(kind, length)["id"], dtype=float)
        grid = self._grids[key]
        vgs = np.clip(np.asarray(vgs, dtype=float), self.vgs[0], self.vgs[-1])
        vds = np.clip(np.asarray(vds, dtype=float), self.vds[0], self.vds[-1])
        row = np.clip(np.searchsorted(self.vgs, vgs) - 1, 0, len(self.vgs) - 2)
        column = np.clip(np.searchsorted(self.vds, vds) - 1, 0, len(self.vds) - 2)
        across = (vgs - self.vgs[row]) / (self.vgs[row + 1] - self.vgs[row])
        down = (vds - self.vds[column]) / (self.vds[column + 1] - self.vds[column])
        value = ((1 - across) * (1 - down) * grid[row, column] + across * (1 - down) * grid[row + 1, column]
                 + (1 - across) * down * grid[row, column + 1] + across * down * grid[row + 1, column + 1])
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


def bisect(function, low, high, steps=32):
    """Vectorised bisection of an increasing function of its argument."""
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float)
    for _ in range(steps):
        middle = (low + high) / 2
        above = function(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


def trip_point(table, n, p):
    """Input voltage at which an inverter's output equals its input."""
    vdd = table.vdd
    return float(bisect(lambda v: table.current("n", n.w, n.l, v, v)
                        - table.current("p", p.w, p.l, vdd - v, vdd - v), 0.0, vdd))


class Receiver:
    """The receiver of one sizing view at one corner."""

    def __init__(self, view, table, corner, cache=None):
        self.view = view
        self.cache = {} if cache is None else cache
        self.devices = Devices(table, corner)
        self.corner = corner
        self.vdd = self.devices.vdd
        self.weights = view.weights
        self._inverter()
        self._capacitance()
        self._bias()
        self._grids()

    def device(self, cell, name):
        return self.view.device(cell, name)

    def current(self, cell, name, vgs, vds):
        device = self.device(cell, name)
        return self.devices.current(device.kind, device.w, device.l, vgs, vds)

    # trip point and gain of the inverter

    def _inverter(self):
        vdd = self.vdd
        n, p = self.device("inverter", "n"), self.device("inverter", "p")
        self.vm = trip_point(self.devices, n, p)
        self.gm = float(self.devices.transconductance("n", n.w, n.l, self.vm, self.vm)
                        + self.devices.transconductance("p", p.w, p.l, vdd - self.vm, vdd - self.vm))

    def _capacitance(self):
        table = self.devices

        def gate(cell, name):
            device = self.device(cell, name)
            return table.gate(device.kind, device.w, device.l)

        def junction(cell, name):
            device = self.device(cell, name)
            return table.capacitance(device.kind, device.w, device.l, "cdb")

        def overlap(cell, name):
            device = self.device(cell, name)
            return table.capacitance(device.kind, device.w, device.l, "cgd")

        inverter_gate = gate("inverter", "n") + gate("inverter", "p")
        inverter_drain = junction("inverter", "n") + junction("inverter", "p")
        # the output of INV1 swings against its input, so its overlap counts twice
        miller = 2 * (overlap("inverter", "n") + overlap("inverter", "p"))

        self.c_in = (PHOTODIODE_F + WIRE_IN_F + inverter_gate + miller
                     + junction("precharge", "source") + junction("front_end", "reset"))
        self.c_n1 = inverter_drain + inverter_gate + miller
        self.c_reset = inverter_drain + inverter_gate + gate("precharge", "switch") + gate("front_end", "reset")
        self.c_out_b = inverter_drain + inverter_gate + gate("charge_pump", "pswitch") + gate("charge_pump", "nswitch")
        self.c_out = inverter_drain + OUT_LOAD_F
        units = sum(self.weights)
        self.c_tail = junction("front_end", "reset") + units * junction("dac_unit", "switch") + WIRE_IN_F
        # the reset device's conductance while its gate is still rising, a third of the way above threshold
        reset = self.device("front_end", "reset")
        threshold = float(table.data("n", reset.l)["vth"])
        drive = threshold + (self.vdd - threshold) / 3
        self.g_reset = float(table.current("n", reset.w, reset.l, drive, 0.05)
                             - table.current("n", reset.w, reset.l, drive, 0.0)) / 0.05
        self.c_vauto = (gate("vauto_cap", "cap") + gate("precharge", "source")
                        + junction("charge_pump", "psource") + junction("charge_pump", "nsource") + WIRE_VAUTO_F)
        self.c_vauto_fixed = (junction("charge_pump", "psource") + junction("charge_pump", "nsource")
                              + WIRE_VAUTO_F)
        key = (self.corner, round(self.c_n1 * 1e21), round(self.c_reset * 1e21), self.vm, self.gm)
        if key not in self.cache:
            self.cache[key] = self._delays()
        (self.delay_rise_table, self.delay_fall_table, self.lag_rise_table, self.lag_fall_table,
         self.delay_step_table, self.lag_step_table) = self.cache[key]

    def _delays(self):
        """Crossing delay against the slope of `in`, rising and falling, by integrating INV1 and INV2."""
        n, p = self.device("inverter", "n"), self.device("inverter", "p")
        table, vdd, vm = self.devices, self.vdd, self.vm

        def n_function(vgs, vds):
            return table.current("n", n.w, n.l, vgs, vds)

        def p_function(vsg, vsd):
            return table.current("p", p.w, p.l, vsg, vsd)

        node_n1, node_reset = inverter_nodes(n_function, p_function)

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

        # slow ramps take longer steps, as their nodes move slowly
        step = DELAY_STEP_S * np.sqrt(np.maximum(1.0, np.where(pulsed, 1.0, 2e9 / np.abs(slopes))))
        time = np.zeros_like(slopes)
        while np.isnan(crossed[-1]).any():
            if (time > lead + 5e-9).any():
                raise ModelError(f"{self.corner}: reset never switched in the delay table")

            def derivative(at, n1_now, reset_now):
                v = drive(at)
                return (node_n1(v, n1_now, reset_now, self.c_n1, self.c_reset, vdd),
                        node_reset(v, n1_now, reset_now, self.c_n1, self.c_reset, vdd))

            first = derivative(time, n1, reset)
            second = derivative(time + step, n1 + step * first[0], reset + step * first[1])
            new_n1 = n1 + step * (first[0] + second[0]) / 2
            new_reset = reset + step * (first[1] + second[1]) / 2
            for index, level in enumerate(levels):
                passed = np.isnan(crossed[index]) & np.where(rising, new_reset >= level, new_reset <= level)
                fraction = (level - reset) / np.where(new_reset == reset, 1.0, new_reset - reset)
                crossed[index] = np.where(passed, time + fraction * step, crossed[index])
            n1, reset, time = new_n1, new_reset, time + step

        delays = crossed[0] - lead
        lags = np.maximum(crossed[1] - crossed[0], 0.0)
        return (delays[:count], delays[count:2 * count], lags[:count], lags[count:2 * count],
                delays[2 * count:], lags[2 * count:])

    def delay(self, slope):
        """Delay from `in` crossing Vm to `reset` crossing half the supply, for a ramp of this slope in V/s."""
        table = self.delay_rise_table if slope > 0 else self.delay_fall_table
        size = min(max(abs(slope), DELAY_SLOPES[0]), DELAY_SLOPES[-1])
        return float(np.exp(np.interp(np.log(size), np.log(DELAY_SLOPES), np.log(table))))

    def delay_lit(self, height):
        """Delay from `in` crossing Vm to `reset` at half the supply when a pulse lifts `in` this far above Vm."""
        size = min(max(height, STEP_LEVELS[0]), STEP_LEVELS[-1])
        return (float(np.exp(np.interp(np.log(size), np.log(STEP_LEVELS), np.log(self.delay_step_table)))),
                float(np.interp(np.log(size), np.log(STEP_LEVELS), self.lag_step_table)))

    def lag(self, slope):
        """Time from `reset` at half the supply until the branch it turns off stops conducting."""
        table = self.lag_rise_table if slope > 0 else self.lag_fall_table
        size = min(max(abs(slope), DELAY_SLOPES[0]), DELAY_SLOPES[-1])
        return float(np.interp(np.log(size), np.log(DELAY_SLOPES), table))

    # bias reference and pump

    def _bias(self):
        vdd = self.vdd
        self.v_nbias = float(bisect(lambda v: self.current("bias", "ndiode", v, v)
                                    - self.current("bias", "load", vdd, vdd - v), 0.0, vdd))
        self.i_reference = float(self.current("bias", "ndiode", self.v_nbias, self.v_nbias))
        self.v_pbias = float(bisect(lambda v: self.current("bias", "nmirror", self.v_nbias, v)
                                    - self.current("bias", "pdiode", vdd - v, vdd - v), 0.0, vdd))
        self.i_mirror = float(self.current("bias", "nmirror", self.v_nbias, self.v_pbias))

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

    # third stage currents

    def precharge(self, vauto, v_in):
        vdd = self.vdd
        vauto = np.asarray(vauto, dtype=float)
        v_in = np.broadcast_to(np.asarray(v_in, dtype=float), vauto.shape)
        middle = bisect(lambda v: self.current("precharge", "source", v - vauto, v - v_in)
                        - self.current("precharge", "switch", vdd, vdd - v), v_in, np.full_like(vauto, vdd))
        return self.current("precharge", "source", middle - vauto, middle - v_in)

    def unit(self, v_tail):
        vdd, gate = self.vdd, self.v_nbias
        middle = bisect(lambda v: self.current("dac_unit", "source", gate, v)
                        - self.current("dac_unit", "switch", vdd - v, v_tail - v), np.zeros_like(v_tail), v_tail)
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
        self.precharge_grid = self.precharge(self.vauto_grid, self.vm)

        # the precharge below Vm, where its source has more headroom and so more current
        self.level_grid = np.linspace(0.0, self.vm, 7)
        vauto, level = np.meshgrid(self.vauto_grid, self.level_grid)
        self.recharge_grid = self.precharge(vauto, level)
        self.units_grid = np.arange(0, sum(self.weights) + 1)
        self.discharge_grid = self.discharge(self.units_grid, self.vm)
        self.duty_grid = self.duty_target(self.vauto_grid)
        charging, discharging = self.pump(self.vauto_grid)
        self.charging_grid, self.discharging_grid = charging, discharging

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
        by_level = [float(np.interp(vauto, self.vauto_grid, row)) for row in self.recharge_grid]
        return float(np.interp(middle, self.level_grid, by_level))

    def i_dac(self, vauto, code):
        return float(self.discharge_grid[self.units(code)])

    # dark ring

    def falling(self, top, tail, i_dac):
        """Time from `reset` rising to `in` crossing Vm, the slope there, and v(in) and the tail's voltage."""
        c, c_tail, vm = self.c_in, self.c_tail, self.vm

        def arguments(t):
            return top, tail, t, i_dac, self.g_reset, c, c_tail

        def level(t):
            return max(float(FUNCTIONS["fall_level"](*arguments(t))), FLOOR_V)

        def tail_level(t):
            return max(float(FUNCTIONS["tail_level"](*arguments(t))), FLOOR_V)

        if top <= vm:
            return 0.0, float(FUNCTIONS["fall_slope"](*arguments(0.0))), level, tail_level
        latest = 2 * (top - vm) * (c + c_tail) / i_dac + 1e-12
        while float(FUNCTIONS["fall_level"](*arguments(latest))) > vm:
            latest *= 2
        cross = brentq(lambda t: float(FUNCTIONS["fall_level"](*arguments(t))) - vm, 0.0, latest, xtol=1e-16)
        return cross, float(FUNCTIONS["fall_slope"](*arguments(cross))), level, tail_level

    def dark_period(self, vauto, code):
        i_pre, i_dac = self.i_pre(vauto), self.i_dac(vauto, code)
        if i_pre <= 0 or i_dac <= 0:
            return math.inf
        c, vdd, vm = self.c_in, self.vdd, self.vm
        slope = FUNCTIONS["slope_rise"](i_pre, 0.0, c)
        rise = self.delay(slope) + self.lag(slope)
        top = vm + float(FUNCTIONS["overshoot"](i_pre, rise, c, vdd, vm))
        tail = FLOOR_V
        for _ in range(TAIL_ROUNDS):
            cross, slope, level, tail_level = self.falling(top, tail, i_dac)
            fall = self.delay(slope) + self.lag(slope)
            low = level(cross + fall)
            recharge = c * (vm - low) / self.i_recharge(vauto, low)
            tail = max(float(FUNCTIONS["tail_sink"](tail_level(cross + fall), i_dac, recharge + rise, self.c_tail)),
                       FLOOR_V)
        return float(FUNCTIONS["dark_period"](rise, cross, fall, low, self.i_recharge(vauto, low), c, vm))

    def dark_frequency(self, vauto, code):
        return 1 / self.dark_period(vauto, code)

    # locked cycle

    def cycle(self, vauto, code, charge=CHARGE_C, period=PERIOD_S):
        """One period of lock with the pulse arriving at t = 0, or None where the model finds no lock."""
        i_pre, i_dac = self.i_pre(vauto), self.i_dac(vauto, code)
        if i_pre <= 0 or i_dac <= 0:
            return None
        c, c_tail, vm = self.c_in, self.c_tail, self.vm

        def delivered(t):
            return float(pulse_charge(t, charge))

        def photocurrent(t):
            return float(pulse_current(t, charge))

        def crossing_up(start):
            need = (vm - start) * c
            if i_pre * period + charge <= need:
                return None
            return brentq(lambda t: i_pre * t + delivered(t) - need, 0.0, period, xtol=1e-16)

        def run(start, tail):
            rise_cross = crossing_up(start)
            if rise_cross is None:
                return None
            photo_at_rise = photocurrent(rise_cross)
            slope_lit = FUNCTIONS["slope_rise"](i_pre, photo_at_rise, c)

            # after the pulse `in` sits this far above Vm, and INV1's drive follows from that height
            height = start + (charge + i_pre * 2 * PULSE_HALF_S) / c - vm
            delay, lag = self.delay_lit(height)
            reset_rise = rise_cross + delay
            switched = reset_rise + lag

            # the whole pulse lands before `in` falls back to Vm
            top = start + (i_pre * switched + charge) / c
            cross, slope_fall, level, tail_level = self.falling(top, tail, i_dac)
            fall_cross = switched + cross
            reset_fall = fall_cross + self.delay(slope_fall)
            released = reset_fall + self.lag(slope_fall)
            low = level(released - switched)
            i_recharge = self.i_recharge(vauto, low)
            end = low + i_recharge * max(period - released, 0.0) / c
            tail_end = max(float(FUNCTIONS["tail_sink"](tail_level(released - switched), i_dac,
                                                        max(period - released + switched, 0.0), c_tail)), FLOOR_V)
            return {"start": start, "end": end, "rise_cross": rise_cross, "reset_rise": reset_rise,
                    "fall_cross": fall_cross, "reset_fall": reset_fall, "low": low, "i_pre": i_pre,
                    "i_dac": i_dac, "slope_lit": slope_lit, "photo_at_rise": photo_at_rise,
                    "slope_fall": slope_fall, "top": top, "tail": tail, "tail_end": tail_end,
                    "switched": switched, "released": released, "i_recharge": i_recharge}

        highest = vm - 1e-4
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
            starts = np.linspace(highest, lowest, 25)
            above = next((index for index, value in enumerate(starts) if gap(value) >= 0), None)
            if above is None:
                return None
            state = run(brentq(gap, starts[above], starts[above - 1], xtol=1e-7), tail)
            tail = state["tail_end"]
        # locked only if the pulse itself carries `in` across Vm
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

    # figures of a locked cycle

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
