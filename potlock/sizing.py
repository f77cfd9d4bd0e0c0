"""Sizing of the receiver from the equation model."""

import argparse
import copy
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import design, devices, model, spice, wiring as wiring_view

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "clock_receiver.limits.toml"

# requirements of the sizing
BAND_GHZ = (1.6, 2.0)
TARGET_GHZ = 1.8
CODE_CLEARANCE = 4
MARGIN_IN_V = 0.060
MARGIN_IN_CORNER = "ff_1v26"
MARGIN_RESET_S = 100e-12
MARGIN_RESET_CORNER = "ss_1v14"
RAMP_LIMIT_S = 75e-9
RAMP_CORNER = "ss_1v14"
PEAK_LIMIT_V = 1.5
RIPPLE_LIMIT_V = 0.005
CHARACTERISATION_FC = (5.0, 2.5, 1.25)

# choices tried by the search, um
PRECHARGE_WIDTHS = (2.0, 3.0, 4.0)
PRECHARGE_LENGTH = 0.13
REFERENCE_WIDTHS = (1.0, 1.25, 1.5, 2.0)
REFERENCE_LENGTH = 5.0
CAPACITOR_WIDTHS = (4.0, 8.0, 12.0, 16.0, 20.0, 24.0, 30.0)
CAPACITOR_LENGTH = 4.0

# fixed choices
INVERTER_N = (0.5, 0.13)
UNIT = (0.3, 0.3)
SWITCH_LENGTH = 0.13
RESET = (1.0, 0.13)
PUMP_SWITCH = (1.0, 0.13)
PMOS_MIRROR = (4.0, 2.0)
NMOS_MIRROR = (2.0, 2.0)


# the model's tables and locks, one cache for each device table, kept for the life of the process
CACHES = {}


class SizingError(ValueError):
    pass


def cache_for(table):
    """The cache of this device table; the table must not change in place once it has one."""
    # each entry holds its table, so that no other table can take over its id
    return CACHES.setdefault(id(table), (table, {}))[1]


def corners(limits=LIMITS):
    """Names of the specification's corners, which must include those that the margins and ramp are held at."""
    try:
        names = list(spice.corners(limits))
    except spice.SpiceError as error:
        raise SizingError(str(error)) from None
    for needed in (MARGIN_IN_CORNER, MARGIN_RESET_CORNER, RAMP_CORNER):
        if needed not in names:
            raise SizingError(f"specification {limits} has no corner {needed}")
    return names


def device(model_name, width, length):
    return {"model": model_name, "w": round(width, 3), "l": round(length, 3)}


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def view_data(precharge_width, reference_width, inverter_p, capacitor_width):
    """The sizing view's cells for one choice of the search."""
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    unit_w, unit_l = UNIT
    return {
        "inverter": {"n": device(n, *INVERTER_N), "p": device(p, inverter_p, INVERTER_N[1])},
        "precharge": {"switch": device(p, precharge_width, SWITCH_LENGTH),
                      "source": device(p, precharge_width, PRECHARGE_LENGTH)},
        "front_end": {"reset": device(n, *RESET)},
        "dac_unit": {"switch": device(n, unit_w, SWITCH_LENGTH), "source": device(n, unit_w, unit_l)},
        "reset_stack": {"weights": list(design.WEIGHTS), "units_per_row": design.UNITS_PER_ROW},
        # the reference diode matches a unit, so every unit carries the reference current
        "bias": {"load": device(p, reference_width, REFERENCE_LENGTH), "ndiode": device(n, unit_w, unit_l),
                 "nmirror": device(n, *NMOS_MIRROR), "pdiode": device(p, *PMOS_MIRROR)},
        "charge_pump": {"psource": device(p, *PMOS_MIRROR), "pswitch": device(p, *PUMP_SWITCH),
                        "nswitch": device(n, *PUMP_SWITCH), "nsource": device(n, *NMOS_MIRROR)},
        "vauto_cap": {"cap": device(n, capacitor_width, CAPACITOR_LENGTH)},
    }


def make_view(cells, vdd=1.2):
    return design.Design({"kit": "ihp-sg13g2", "vdd": vdd, "cells": cells}, "sizing candidate")


def inverter_ratio(table, corner="tt"):
    """PMOS width that puts INV1's trip point nearest half the supply at tt."""
    data = model.Devices(table, corner)
    n = design.Device("sg13_lv_nmos", *INVERTER_N)
    widths = [snap(INVERTER_N[0] + 0.05 * step) for step in range(0, 61)]
    return min(widths, key=lambda width: (abs(model.trip_point(data, n, design.Device("sg13_lv_pmos", width, n.l))
                                              - data.vdd / 2), width))


def units_code(units):
    """The odd code with this many units: code0 and code1 both weigh one unit."""
    return 2 * units - 1


def code_units(code):
    return (code + 1) // 2


def corner_choice(receiver):
    """Units whose locked dark frequency lies nearest the band's middle, and every unit count tried."""
    found = {}

    def measure(units):
        if units not in found and 1 <= units <= sum(design.WEIGHTS):
            state = receiver.lock(units_code(units))
            found[units] = None if state is None else (
                receiver.dark_frequency(state["vauto"], units_code(units)) / 1e9, state)
        return found.get(units)

    # coarse pass, then the neighbours of the best, then out to the band's edges
    for units in range(2, sum(design.WEIGHTS) + 1, 4):
        measure(units)
    locked = {units: value for units, value in found.items() if value}
    if not locked:
        return None, {}
    best = min(locked, key=lambda units: (abs(locked[units][0] - TARGET_GHZ), units))
    for units in range(best - 3, best + 4):
        measure(units)
    for direction in (-1, 1):
        units = best
        while measure(units) and BAND_GHZ[0] <= found[units][0] <= BAND_GHZ[1]:
            units += direction
    locked = {units: value for units, value in found.items() if value}
    best = min(locked, key=lambda units: (abs(locked[units][0] - TARGET_GHZ), units))
    return best, locked


def code_span(found):
    inside = [code for units, (frequency, _) in found.items()
              for code in (2 * units - 1, 2 * units) if BAND_GHZ[0] <= frequency <= BAND_GHZ[1]]
    return [min(inside), max(inside)] if inside else None


def check_corner(name, code, frequency, margin_in, margin_reset, ramp, peak):
    """The sizing's requirements at one corner; each failure as a line."""
    failures = []
    if not BAND_GHZ[0] <= frequency <= BAND_GHZ[1]:
        failures.append(f"{name}: dark ring at {frequency:.3f} GHz at code {code}")
    if not CODE_CLEARANCE < code < 64 - CODE_CLEARANCE:
        failures.append(f"{name}: code {code} within {CODE_CLEARANCE} of an end")
    if peak > PEAK_LIMIT_V:
        failures.append(f"{name}: start-up peak of in {peak:.2f} V")
    if name == MARGIN_IN_CORNER and margin_in < MARGIN_IN_V:
        failures.append(f"{name}: in only {margin_in * 1e3:.1f} mV below Vm")
    if name == MARGIN_RESET_CORNER and margin_reset < MARGIN_RESET_S:
        failures.append(f"{name}: reset low only {margin_reset * 1e12:.1f} ps")
    if name == RAMP_CORNER and ramp > RAMP_LIMIT_S:
        failures.append(f"{name}: ramp {ramp * 1e9:.1f} ns")
    return failures


def evaluate(arguments):
    cells, names, table, wiring = arguments
    view = make_view(cells)
    cache = cache_for(table)
    result = {"cells": cells, "corners": {}, "failures": []}
    for name in names:
        receiver = model.Receiver(view, table, name, cache, wiring)
        units, found = corner_choice(receiver)
        if units is None:
            result["failures"].append(f"{name}: no code locks")
            result["corners"][name] = None
            continue
        frequency, state = found[units]
        code = units_code(units)
        entry = {"code": code, "units": units, "vauto": state["vauto"], "frequency_ghz": frequency,
                 "span": code_span(found)}
        result["corners"][name] = entry
        result["failures"] += check_corner(name, code, frequency, state["margin_in"], state["margin_reset"],
                                           receiver.ramp_time(state["vauto"]), receiver.startup_peak())
    return result


def clearance(result):
    """Fewest codes between any corner's code and an end of the DAC's range; -1 where a corner found no lock."""
    codes = [entry["code"] if entry else None for entry in result["corners"].values()]
    if not codes or None in codes:
        return -1
    return min(min(code - 1, 63 - code) for code in codes)


def score(result):
    """Fewest failures first, then the most room at the code's ends, then the band's middle."""
    entries = [entry for entry in result["corners"].values() if entry]
    spread = sum(abs(entry["frequency_ghz"] - TARGET_GHZ) for entry in entries)
    unlocked = len(result["corners"]) - len(entries)
    return (unlocked, len(result["failures"]), -clearance(result), spread)


def capacitor(result, table, wiring):
    """Widest capacitor whose ramp at the slow corner stays within the limit, for the least ripple."""
    chosen = CAPACITOR_WIDTHS[0]
    entry = result["corners"][RAMP_CORNER]
    cache = cache_for(table)
    for width in CAPACITOR_WIDTHS:
        cells = copy.deepcopy(result["cells"])
        cells["vauto_cap"]["cap"] = device("sg13_lv_nmos", width, CAPACITOR_LENGTH)
        receiver = model.Receiver(make_view(cells), table, RAMP_CORNER, cache, wiring)
        if receiver.ramp_time(entry["vauto"]) <= RAMP_LIMIT_S:
            chosen = width
    return chosen


def predictions(result, table, wiring):
    """Figures of the chosen sizing at every corner, as the view records them."""
    view = make_view(result["cells"])
    cache = cache_for(table)
    figures = {}
    for name, entry in result["corners"].items():
        receiver = model.Receiver(view, table, name, cache, wiring)
        code = entry["code"]
        state = receiver.lock(code)
        least = receiver.least_charge(code)
        margins = {}
        for charge in CHARACTERISATION_FC:
            lower = receiver.lock(code, charge * 1e-15)
            margins[f"{charge:g}"] = None if lower is None else round(lower["margin_in"] * 1e3, 1)
        figures[name] = {
            "code": code,
            "vauto": round(state["vauto"], 4),
            "frequency_ghz": round(receiver.dark_frequency(state["vauto"], code) / 1e9, 3),
            "code_span": entry["span"],
            "margin_in_mv": round(state["margin_in"] * 1e3, 1),
            "margin_reset_ps": round(state["margin_reset"] * 1e12, 1),
            "margin_in_mv_at_fc": margins,
            "duty_percent": round(state["duty"] * 100, 1),
            "least_charge_fc": None if least is None else round(least * 1e15, 2),
            "ramp_ns": round(receiver.ramp_time(state["vauto"]) * 1e9, 1),
            "ripple_mv": round(receiver.ripple(state) * 1e3, 2),
            "in_peak_v": round(receiver.startup_peak(), 3),
            "supply_current_ua": round(receiver.supply_current(state) * 1e6, 1),
            "jitter_ps": round(receiver.jitter(state) * 1e12, 4),
            "slope_dark_v_per_ns": round(rising_slope(receiver, state, lit=False) * 1e-9, 3),
            "slope_lit_v_per_ns": round(rising_slope(receiver, state, lit=True) * 1e-9, 3),
            "capacitance_in_ff": round(receiver.c_in * 1e15, 2),
            "trip_point_v": round(receiver.vm, 4),
        }
    return figures


def rising_slope(receiver, state, lit):
    photo = state["photo_at_rise"] if lit else 0.0
    return float(model.FUNCTIONS["slope_rise"](state["i_pre"], photo, receiver.c_in))


def frequency_step(result, table, wiring, corner=MARGIN_IN_CORNER):
    """Change of the locked dark frequency for one more unit at the fast corner, GHz."""
    entry = result["corners"][corner]
    receiver = model.Receiver(make_view(result["cells"]), table, corner, cache_for(table), wiring)
    step = {}
    for units in (entry["units"], entry["units"] + 1):
        state = receiver.lock(units_code(units))
        if state is None:
            return None
        step[units] = receiver.dark_frequency(state["vauto"], units_code(units)) / 1e9
    return round(step[entry["units"] + 1] - step[entry["units"]], 3)


def search(table, names, wiring, workers=None):
    inverter_p = inverter_ratio(table)
    choices = [view_data(precharge, reference, inverter_p, CAPACITOR_WIDTHS[0])
               for precharge in PRECHARGE_WIDTHS for reference in REFERENCE_WIDTHS]

    # One worker runs here, so that the final evaluation and the predictions find its locks in the cache.
    # A pool gets the table once per process, and each process takes the choices of one precharge width
    # together, since they share its delay tables and rises.
    if workers == 1:
        results = [evaluate((cells, names, table, wiring)) for cells in choices]
    else:
        with ProcessPoolExecutor(workers, initializer=start_worker, initargs=(table, names, wiring)) as pool:
            results = list(pool.map(evaluate_in_worker, choices, chunksize=len(REFERENCE_WIDTHS)))
    return sorted(results, key=score)


WORKER = {}


def start_worker(table, names, wiring):
    WORKER["table"], WORKER["names"], WORKER["wiring"] = table, names, wiring


def evaluate_in_worker(cells):
    return evaluate((cells, WORKER["names"], WORKER["table"], WORKER["wiring"]))


def require_locks(result):
    """The capacitor, the predictions and the view need a lock at every corner."""
    unlocked = [name for name, entry in result["corners"].items() if entry is None]
    if unlocked:
        raise SizingError(f"the model finds no lock at any code in any choice at {', '.join(unlocked)}")


def size(table, names, wiring, workers=None):
    results = search(table, names, wiring, workers)
    best = results[0]
    require_locks(best)
    width = capacitor(best, table, wiring)
    best["cells"]["vauto_cap"]["cap"] = device("sg13_lv_nmos", width, CAPACITOR_LENGTH)
    best = evaluate((best["cells"], names, table, wiring))
    return best, results


ESTIMATE = "estimate"


def read_wiring(source):
    """The wiring a sizing reads: a wiring view's path, or the model's estimates."""
    if source == ESTIMATE:
        return dict(wiring_view.ESTIMATE)
    try:
        return wiring_view.load(source)
    except wiring_view.WiringError as error:
        raise SizingError(str(error)) from None


def recorded_wiring(view_data):
    """The wiring that a committed view was sized with, in F."""
    entry = view_data.get("wiring")
    nets = entry.get("nets_ff") if isinstance(entry, dict) else None
    if not isinstance(nets, dict) or sorted(nets) != sorted(wiring_view.NETS):
        raise SizingError("the sizing view does not record the wiring it was sized with")
    return {net: value * 1e-15 for net, value in nets.items()}


def write_view(best, table, names, path, wiring, source):
    figures = predictions(best, table, wiring)
    view = {
        "about": ("Sizing view of the clock receiver, written by python -m potlock size from the equation model "
                  "and the device table. Do not edit it; run the sizing again."),
        "kit": "ihp-sg13g2",
        "vdd": 1.2,
        "cells": best["cells"],
        "wiring": {"source": str(source), "nets_ff": {net: round(wiring[net] * 1e15, 3) for net in wiring_view.NETS}},
        "unmet": best["failures"],
        "frequency_step_ghz_at_ff": frequency_step(best, table, wiring),
        "predicted": figures,
    }
    Path(path).write_text(json.dumps(view, indent=2) + "\n")
    return view


def shown(source):
    """A wiring source as the view names it, relative to the project where it lies inside."""
    if source == ESTIMATE:
        return ESTIMATE
    try:
        return str(Path(source).resolve().relative_to(ROOT))
    except ValueError:
        return str(source)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock size", description="Size the receiver.")
    parser.add_argument("--view", default=str(design.VIEW), help="sizing view to write")
    parser.add_argument("--devices", default=None, help="device table (default: the committed one)")
    parser.add_argument("--limits", default=str(LIMITS), help="specification with the corners")
    parser.add_argument("--workers", type=int, default=None, help="processes for the search")
    parser.add_argument("--wiring", default=str(wiring_view.VIEW),
                        help=f"wiring view of the extracted macro, or '{ESTIMATE}' for the model's own estimates")
    arguments = parser.parse_args(argv)
    try:
        table = devices.load(arguments.devices)
        names = corners(arguments.limits)
        wiring = read_wiring(arguments.wiring)
        best, results = size(table, names, wiring, arguments.workers)
        view = write_view(best, table, names, arguments.view, wiring, shown(arguments.wiring))
    except (SizingError, devices.DeviceTableError, model.ModelError) as error:
        print(f"potlock size: {error}", file=sys.stderr)
        return 1
    for name, figures in view["predicted"].items():
        print(f"{name:8s} code {figures['code']:2d} vauto {figures['vauto']:.3f} V "
              f"dark {figures['frequency_ghz']:.2f} GHz margins {figures['margin_in_mv']:.0f} mV "
              f"{figures['margin_reset_ps']:.0f} ps")
    for failure in view["unmet"]:
        print(f"unmet: {failure}")
    return 0
