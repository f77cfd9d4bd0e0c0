"""Equation model of the injection-locked integrating receiver."""

import ast
import inspect
import math
import textwrap
from bisect import bisect_right

import numpy as np
import sympy as sp
from scipy.optimize import brentq
from scipy.optimize._zeros import _brentq
from sympy.core.function import AppliedUndef

from . import wiring as wiring_view

# photodiode and stimulus of the specification
PHOTODIODE_F = 10e-15
PERIOD_S = 500e-12
PULSE_HALF_S = 10e-12
CHARGE_C = 10e-15
OUT_LOAD_F = 10e-15
BOLTZMANN_T = 1.380649e-23 * 300.15

# ramps of `in` for the delay table, V/s
DELAY_SLOPES = np.geomspace(0.1e9, 200e9, 17)
DELAY_START_V = 0.2
DELAY_STEP_S = 0.25e-12

# pulses for the lit delay: from STEP_START_V below Vm to these heights above it, V
STEP_START_V = 0.1
STEP_LEVELS = np.geomspace(0.03, 0.9, 12)
LOG_SLOPES = np.log(DELAY_SLOPES).tolist()
LOG_LEVELS = np.log(STEP_LEVELS).tolist()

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
    # a pulse of optical energy E on a photodiode of responsivity R
    "optical_swing": sp.Symbol("R", positive=True) * sp.Symbol("E", positive=True) / c,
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
    "optical_swing": sp.lambdify((sp.Symbol("R", positive=True), sp.Symbol("E", positive=True), c),
                                 EQUATIONS["optical_swing"], "numpy"),
}


def exponential(x):
    return float(np.exp(x))


# The falling edge is solved one moment at a time, where numpy's scalar arithmetic costs more than the sum.
# These print the same code as FUNCTIONS and keep numpy's exp, whose last bit can differ from math.exp's.
SCALAR = {name: sp.lambdify(FALL, EQUATIONS[name], [{"exp": exponential}, "numpy"])
          for name in ("fall_level", "tail_level", "fall_slope")}
SCALAR["tail_sink"] = sp.lambdify((v_from, i_dac, elapsed, c_tail), EQUATIONS["tail_sink"],
                                  [{"exp": exponential}, "numpy"])


def split_over(function, free):
    """A lambdified function as a maker over its other arguments, which returns a function of `free`.

    The maker works out once every part of the code that does not involve `free`, so that a solver that
    calls the result many times pays only for the rest. Both are the lambdified code itself, taken apart,
    so every operation and its order stay as sympy printed them.
    """
    definition = ast.parse(textwrap.dedent(inspect.getsource(function))).body[0]
    (statement,) = definition.body
    held = []

    def involves(node):
        return any(isinstance(inner, ast.Name) and inner.id == free for inner in ast.walk(node))

    class Hold(ast.NodeTransformer):
        def visit(self, node):
            if isinstance(node, ast.expr) and not isinstance(node, (ast.Name, ast.Constant)) and not involves(node):
                held.append(f"    held{len(held)} = {ast.unparse(node)}")
                return ast.Name(f"held{len(held) - 1}", ast.Load())
            return self.generic_visit(node)

    rest = ast.unparse(Hold().visit(statement.value))
    others = ", ".join(argument.arg for argument in definition.args.args if argument.arg != free)
    namespace = dict(function.__globals__)
    exec("\n".join([f"def maker({others}):", *held, f"    return lambda {free}: {rest}"]), namespace)
    return namespace["maker"]


# v(in) on the falling edge as a function of the time since `reset` rose, for one top, tail and DAC current
FALL_LEVEL_OVER_TIME = split_over(SCALAR["fall_level"], elapsed.name)

TAIL_ROUNDS = 4

# start-up: vauto within this band of its lock counts as settled, stepped this finely from 0 V
SETTLE_BAND_V = 0.010
SETTLE_STEP_V = 0.002
INVERSION_SPAN_V = 0.15
FLOOR_V = 0.02


# The delay table steps INV1 and INV2 a few thousand times, and numpy's overhead on each current look-up
# costs more than the look-up. So the table evaluates the node equations with each drive current as a
# symbol, and looks up all the currents of one step at once.
NODES = ("node_n1", "node_reset")
NODE_CALLS = sorted(set().union(*(EQUATIONS[name].atoms(AppliedUndef) for name in NODES)), key=sp.default_sort_key)
NODE_CURRENTS = sp.symbols(f"drive0:{len(NODE_CALLS)}")
NODE_FUNCTIONS = [sp.lambdify((*NODE_CURRENTS, c1, c2), EQUATIONS[name].subs(dict(zip(NODE_CALLS, NODE_CURRENTS))),
                              "numpy") for name in NODES]
NODE_ARGUMENTS = [(call.func.__name__, sp.lambdify((v_in, v_n1, v_reset, vdd), call.args, "numpy"))
                  for call in NODE_CALLS]
RESET_CALLS = [index for index, call in enumerate(NODE_CALLS) if EQUATIONS["node_reset"].has(call)]

# the inverter each current of the node equations belongs to: INV1 drives n1 from `in`
STAGES = ("inv1", "inv2")
CALL_STAGES = ["inv1" if call.has(v_in) else "inv2" for call in NODE_CALLS]

# where INV1's node does not see INV2 or its load, receivers that differ only there share INV1's path
INV1_ALONE = not EQUATIONS["node_n1"].has(v_reset, c2)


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


# The cycle asks for one moment at a time, and numpy's overhead on a scalar costs more than the sum.
# These repeat the array forms' arithmetic step for step, so that they return the same bits.

def pulse_current_at(t, charge, half=PULSE_HALF_S):
    """pulse_current at one moment, as a float."""
    peak = charge / half
    if t <= half:
        value = peak * min(max(t / half, 0.0), 1.0)
    else:
        value = peak * min(max(2 - t / half, 0.0), 1.0)
    return float(value * (t >= 0) * (t <= 2 * half))


def pulse_charge_at(t, charge, half=PULSE_HALF_S):
    """pulse_charge at one moment, as a float."""
    x = min(max(t / half, 0.0), 2.0)
    if x <= 1:
        return float(charge * (x * x / 2))
    return float(charge * (1 - (2 - x) ** 2 / 2))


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

        # searching the inner points alone gives the cell's row and column already clipped to the grid
        self._vgs_inner, self._vds_inner = self.vgs[1:-1], self.vds[1:-1]
        self._vgs_step, self._vds_step = self.vgs[1:] - self.vgs[:-1], self.vds[1:] - self.vds[:-1]

    def data(self, kind, length):
        lengths = self.entry[kind]
        for key in lengths:
            if abs(float(key) - length) < 1e-9:
                return lengths[key]
        raise ModelError(f"device table has no {kind}MOS length {length:g} um")

    def current(self, kind, width, length, vgs, vds):
        """Drain current magnitude in A, bilinear in the table; vgs and vds as magnitudes."""
        return self.lookup(self.corners(kind, length), width, vgs, vds)

    def corners(self, kind, length):
        """The four corners of every cell of one device's table, each flattened, so that one index picks them."""
        key = (kind, float(length))
        if key not in self._grids:
            grid = np.asarray(self.data(kind, length)["id"], dtype=float)
            self._grids[key] = (grid[:-1, :-1].ravel(), grid[1:, :-1].ravel(), grid[:-1, 1:].ravel(),
                                grid[1:, 1:].ravel())
        return self._grids[key]

    def stack(self, devices, lanes):
        """Corners, widths and offsets for lookup of several devices at once, each over this many lanes."""
        tables = [self.corners(kind, length) for kind, _, length in devices]
        corners = tuple(np.concatenate(parts) for parts in zip(*tables))
        sizes = np.cumsum([0] + [len(table[0]) for table in tables[:-1]])
        widths = np.repeat([width for _, width, _ in devices], lanes)
        return corners, widths, np.repeat(sizes, lanes)

    def lookup(self, corners, width, vgs, vds, offset=None):
        low_low, high_low, low_high, high_high = corners
        vgs = np.minimum(np.maximum(np.asarray(vgs, dtype=float), self.vgs[0]), self.vgs[-1])
        vds = np.minimum(np.maximum(np.asarray(vds, dtype=float), self.vds[0]), self.vds[-1])
        row = np.searchsorted(self._vgs_inner, vgs)
        column = np.searchsorted(self._vds_inner, vds)
        across = (vgs - self.vgs[row]) / self._vgs_step[row]
        down = (vds - self.vds[column]) / self._vds_step[column]
        index = row * len(self._vds_step) + column
        if offset is not None:
            index += offset
        rest_across, rest_down = 1 - across, 1 - down
        value = (rest_across * rest_down * low_low[index] + across * rest_down * high_low[index]
                 + rest_across * down * low_high[index] + across * down * high_high[index])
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


# The cycle solves two edges and reads five tables for every start it tries, one value at a time. There
# scipy's brentq spends more in its wrapper, which tests every value for NaN with numpy, than in its loop,
# and numpy's interp more in its set-up than in its arithmetic. So root calls brentq's C loop directly,
# and interpolate repeats interp's arithmetic step for step; both return the same bits as the originals.

BRENT_RTOL = 4 * np.finfo(float).eps
BRENT_ITERATIONS = 100


def root(function, low, high, xtol):
    """brentq(function, low, high, xtol) through its C loop; function must raise on NaN itself."""
    return _brentq(function, low, high, xtol, BRENT_RTOL, BRENT_ITERATIONS, (), False, True)


def spaced(start, stop, count):
    """np.linspace for two floats, as a list of floats, since numpy's scalars would carry their slower
    arithmetic into every run of the cycle."""
    division = count - 1
    step = (stop - start) / division
    if step == 0:
        values = [index / division * (stop - start) + start for index in range(count)]
    else:
        values = [index * step + start for index in range(count)]
    values[-1] = stop
    return values


def interpolate(x, points, values):
    """np.interp at one point, over lists."""
    if math.isnan(x):
        return x
    index = bisect_right(points, x) - 1
    if index < 0:
        return values[0]
    if index == len(points) - 1 or points[index] == x:
        return values[index]
    slope = (values[index + 1] - values[index]) / (points[index + 1] - points[index])
    result = slope * (x - points[index]) + values[index]

    # numpy's retry where one side gives NaN
    if math.isnan(result):
        result = slope * (x - points[index + 1]) + values[index + 1]
        if math.isnan(result) and values[index] == values[index + 1]:
            result = values[index]
    return result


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


def mismatch_roles(view):
    """Every role that a mismatch may name: the view's devices, and INV1 and INV2 apart."""
    roles = set(view.devices) if hasattr(view, "devices") else set()
    return roles | {(stage, kind) for stage in STAGES for kind in ("n", "p")}


class Receiver:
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
        self._recharge_by_level = {}
        self._inverter()
        self._capacitance()
        self._bias()
        self._grids()

        # everything a locked cycle reads, so that receivers that differ only elsewhere share their locks
        arrays = (self.vauto_grid, self.precharge_grid, self.level_grid, self.recharge_grid, self.discharge_grid,
                  self.duty_grid, self.delay_rise_table, self.delay_fall_table, self.lag_rise_table,
                  self.lag_fall_table, self.delay_step_table, self.lag_step_table)
        self.identity = (self.vdd, self.vm, self.c_in, self.c_tail, self.g_reset, tuple(self.weights),
                         *(np.ascontiguousarray(array, dtype=float).tobytes() for array in arrays))

        # and what the rise before the fall reads
        self._rise_identity = (self.c_in, self.vm, self.delay_step_table.tobytes(), self.lag_step_table.tobytes())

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

        wire = self.wiring
        self.c_in = (PHOTODIODE_F + wire["in"] + inverter_gate + miller
                     + junction("precharge", "source") + junction("front_end", "reset"))
        self.c_n1 = inverter_drain + inverter_gate + miller + wire["n1"]
        self.c_reset = (inverter_drain + inverter_gate + gate("precharge", "switch") + gate("front_end", "reset")
                        + wire["reset"])
        self.c_out_b = (inverter_drain + inverter_gate + gate("charge_pump", "pswitch") + gate("charge_pump", "nswitch")
                        + wire["out_b"])
        self.c_out = inverter_drain + OUT_LOAD_F
        units = sum(self.weights)
        self.c_tail = junction("front_end", "reset") + units * junction("dac_unit", "switch") + wire["tail"]
        # the reset device's conductance while its gate is still rising, a third of the way above threshold
        reset = self.device("front_end", "reset")
        threshold = float(table.data("n", reset.l)["vth"])
        drive = threshold + (self.vdd - threshold) / 3
        self.g_reset = float(self.current("front_end", "reset", drive, 0.05)
                             - self.current("front_end", "reset", drive, 0.0)) / 0.05
        self.c_vauto = (gate("vauto_cap", "cap") + gate("precharge", "source")
                        + junction("charge_pump", "psource") + junction("charge_pump", "nsource") + wire["vauto"])
        self.c_vauto_fixed = (junction("charge_pump", "psource") + junction("charge_pump", "nsource")
                              + wire["vauto"])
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

        key = ("pump", self.corner, self.v_nbias, self.v_pbias,
               self.geometry(("charge_pump", "psource"), ("charge_pump", "pswitch"), ("charge_pump", "nswitch"),
                             ("charge_pump", "nsource")))
        if key not in self.cache:
            self.cache[key] = self.pump(self.vauto_grid)
        self.charging_grid, self.discharging_grid = self.cache[key]
        self.duty_grid = self.discharging_grid / (self.charging_grid + self.discharging_grid)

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

    # dark ring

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

    # locked cycle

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
            starts = spaced(highest, lowest, 25)
            above = next((index for index, value in enumerate(starts) if gap(value) >= 0), None)
            if above is None:
                return None
            state = run(brentq(gap, starts[above], starts[above - 1], xtol=1e-7), tail)

            # a round that leaves the tail where it found it would only repeat itself
            if state["tail_end"] == tail:
                break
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
