"""The receiver's equations in sympy, and their numeric forms."""

import ast
import inspect
import textwrap

import sympy as sp
from sympy.core.function import AppliedUndef

from .numerics import exponential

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
