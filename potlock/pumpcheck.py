"""Charge pump against ngspice: current ratio, ramp time and duty target."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import design, devices, misses, model, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "pumpcheck"
CELLS = ("bias", "charge_pump", "vauto_cap", "precharge")
CHECKS = ("pump_ratio", "ramp", "duty")
ITEMS = {"pump_ratio": "ratio", "ramp": "ramp_time", "duty": "duty_target"}

# limits of review items R3 and R11
RATIO_LIMIT = 0.10
RAMP_LIMIT = 0.20
DUTY_LIMIT_POINTS = 2.0

# sweep of vauto, V
SWEEP_START = 0.3
SWEEP_STOP = 0.9
SWEEP_STEP = 0.05
SWEEP_HEADER = ["v-sweep", "i(vcharging)", "i(vdischarging)"]

# Four times the 75 ns start-up budget at ss and 1.14 V, so that a ramp far slower than the model
# still ends inside the run and its miss is measured rather than lost.
RAMP_STOP_S = 300e-9
RAMP_STEP_S = 0.1e-9

WORKERS = 2


class PumpCheckError(RuntimeError):
    pass


# decks

def header(title, corner):
    return [title, spice.header(corner), ".include cells.spice", f"Vdd vdd 0 {corner['vdd']:g}"]


def dc_deck(corner):
    # Each pump sits behind a zero-volt source on the swept vauto, signed so that both read positive.
    return "\n".join([
        *header("pump ratio", corner),
        "Vlow low 0 0",
        f"Vhigh high 0 {corner['vdd']:g}",
        f"Vauto vauto 0 {SWEEP_START:g}",
        "Vcharging charging vauto 0",
        "Vdischarging vauto discharging 0",
        "Xbias nbias pbias vdd 0 bias",
        "Xcharging low nbias pbias charging vdd 0 charge_pump",
        "Xdischarging high nbias pbias discharging vdd 0 charge_pump",
        ".control",
        f"dc Vauto {SWEEP_START:g} {SWEEP_STOP:g} {SWEEP_STEP:g}",
        "set wr_vecnames",
        "set wr_singlescale",
        "option numdgt=8",
        "wrdata dc.txt i(vcharging) i(vdischarging)",
        ".endc",
        ".end",
        ""])


def ramp_deck(corner, vauto):
    vdd = corner["vdd"]
    return "\n".join([
        *header("pump ramp", corner),
        "Vlow low 0 0",
        f"Vin in 0 {vdd / 2:g}",
        f"Vreset reset 0 {vdd:g}",
        "Xbias nbias pbias vdd 0 bias",
        "Xpump low nbias pbias vauto vdd 0 charge_pump",
        "Xcap vauto 0 vauto_cap",
        "Xprecharge in reset vauto vdd precharge",
        ".ic v(vauto)=0",
        ".control",
        f"tran {RAMP_STEP_S:g} {RAMP_STOP_S:g}",
        f"meas tran ramp when v(vauto)={vauto:.6g} rise=1",
        ".endc",
        ".end",
        ""])


# reading

def read_sweep(path):
    """vauto, charging and discharging currents of the DC run's wrdata table."""
    columns = spice.table(path, SWEEP_HEADER)
    vauto, charging, discharging = (np.array(columns[name]) for name in SWEEP_HEADER)
    expected = np.arange(round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP) + 1) * SWEEP_STEP + SWEEP_START
    if len(vauto) != len(expected) or np.max(np.abs(vauto - expected)) > 1e-6:
        raise PumpCheckError(f"the DC table does not sweep vauto from {SWEEP_START:g} V to {SWEEP_STOP:g} V "
                             f"in {SWEEP_STEP * 1e3:g} mV steps")
    for name, column in (("charging", charging), ("discharging", discharging)):
        if np.any(column <= 0):
            where = vauto[np.argmax(column <= 0)]
            raise PumpCheckError(f"the {name} current is not positive at vauto = {where:.2f} V")
    return vauto, charging, discharging


# judging

def worst_ratio(vauto, charging, discharging):
    """Charging over discharging current where it lies furthest from 1, and the vauto there."""
    ratio = np.asarray(charging, dtype=float) / np.asarray(discharging, dtype=float)
    index = int(np.argmax(np.abs(ratio - 1)))
    return float(ratio[index]), float(np.asarray(vauto)[index])


def ratio_within(ratio):
    return abs(ratio - 1) <= RATIO_LIMIT + 1e-12


def ramp_miss(model_s, ngspice_s):
    return model_s / ngspice_s - 1


def ramp_within(miss):
    return abs(miss) <= RAMP_LIMIT + 1e-12


def dc_duty(sweep, vauto):
    """Share of the period with `out` high at which the swept currents balance, at this vauto."""
    points, charging, discharging = sweep
    if not points[0] <= vauto <= points[-1]:
        raise PumpCheckError(f"vauto {vauto:g} V lies outside the DC sweep from {points[0]:g} V to {points[-1]:g} V")
    charging = float(np.interp(vauto, points, charging))
    discharging = float(np.interp(vauto, points, discharging))
    return discharging / (charging + discharging)


def duty_within(model_percent, dc_percent):
    return abs(model_percent - dc_percent) <= DUTY_LIMIT_POINTS + 1e-12


def judge(found, accepted):
    """Unlisted misses, and listed misses of these three checks that did not happen."""
    return misses.judge(found, {miss for miss in accepted if miss[0] in CHECKS})


# the three checks

def predicted_vauto(view, names, source):
    """Locked vauto of each corner from the view's predicted table."""
    missing = [name for name in names if name not in view.predicted]
    if missing:
        raise PumpCheckError(f"{source} predicts no vauto at {', '.join(missing)}, which the sizing writes")
    return {name: view.predicted[name]["vauto"] for name in names}


def run(kind, folder, deck, cells):
    """One ngspice run, giving its DC table or its ramp time, or the error that stopped it."""
    try:
        output = spice.run(folder, kind, deck, {"cells.spice": cells})
        if kind == "ramp":
            return spice.measures(output, ["ramp"], f"{folder}/ramp.out")["ramp"]
        return read_sweep(Path(folder) / "dc.txt")
    except (spice.SpiceError, PumpCheckError) as error:
        return error


def check(view_path, folder=FOLDER, names=None, table_path=None, limits=spice.LIMITS):
    """The three checks at every corner: their lines, the misses found and the figures."""
    view = design.load(view_path)
    table = devices.load(table_path)
    corners = spice.corners(limits)
    if names is not None:
        unknown = set(names) - set(corners)
        if unknown:
            raise PumpCheckError(f"the specification has no corner {', '.join(sorted(unknown))}")
        corners = {name: corner for name, corner in corners.items() if name in names}
    locked = predicted_vauto(view, list(corners), view_path)

    # decks
    cells = "".join(netlist.netlist(cell, view) for cell in CELLS)
    decks = {}
    for name, corner in corners.items():
        decks[name, "dc"] = dc_deck(corner)
        decks[name, "ramp"] = ramp_deck(corner, locked[name])

    # the model works while ngspice runs
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {(name, kind): pool.submit(run, kind, Path(folder) / f"{name}_{kind}", deck, cells)
                   for (name, kind), deck in decks.items()}
        receivers = {name: model.Receiver(view, table, name) for name in corners}
        results = {key: future.result() for key, future in futures.items()}

    lines, found, figures = [], set(), {}
    for name in corners:
        corner_lines, figures[name] = judge_corner(receivers[name], locked[name],
                                                   results[name, "dc"], results[name, "ramp"])
        for check_name, status, text in corner_lines:
            lines.append((name, check_name, status, text))
            if status == "miss":
                found.add((check_name, name, ITEMS[check_name]))
    return lines, found, figures


def judge_corner(receiver, vauto, sweep, ramp):
    """Lines of one corner as (check, status, text), status pass, miss or error, and its figures."""
    lines = []
    figures = {"vauto": vauto, "c_vauto": receiver.c_vauto}

    def add(check_name, passed, text):
        lines.append((check_name, "pass" if passed else "miss", text))

    # pump ratio and duty target
    if isinstance(sweep, Exception):
        lines.append(("pump_ratio", "error", f"cannot run: {sweep}"))
        lines.append(("duty", "error", f"cannot run: {sweep}"))
    else:
        figures["sweep"] = sweep
        ratio, at = worst_ratio(*sweep)
        charging, discharging = receiver.pump(np.array([at]))
        figures["ratio"] = (ratio, at)
        add("pump_ratio", ratio_within(ratio),
            f"worst {ratio:.3f} at {at:.2f} V, model {float(charging[0] / discharging[0]):.3f} there "
            f"(limit 1 +- {RATIO_LIMIT:.2f})")
        try:
            dc = dc_duty(sweep, vauto) * 100
        except PumpCheckError as error:
            lines.append(("duty", "error", f"cannot run: {error}"))
        else:
            target = float(receiver.duty_target(np.array([vauto]))[0]) * 100
            figures["duty"] = (target, dc)
            add("duty", duty_within(target, dc),
                f"at {vauto:.3f} V model {target:.2f} %, DC {dc:.2f} %, difference {target - dc:+.2f} points "
                f"(limit {DUTY_LIMIT_POINTS:g})")

    # ramp time
    if isinstance(ramp, Exception):
        lines.append(("ramp", "error", f"cannot run: {ramp}"))
    else:
        predicted = receiver.ramp_time(vauto)
        miss = ramp_miss(predicted, ramp)
        figures["ramp"] = (predicted, ramp)
        add("ramp", ramp_within(miss),
            f"to {vauto:.3f} V model {predicted * 1e9:.1f} ns, ngspice {ramp * 1e9:.1f} ns, "
            f"miss {miss * 100:+.1f} % (limit {RAMP_LIMIT * 100:g} %)")
    return lines, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock.pumpcheck",
                                     description="Compare the charge pump's ratio, ramp and duty with ngspice.")
    parser.add_argument("--view", default=str(design.VIEW), help="sizing view (default: the committed one)")
    parser.add_argument("--folder", default=str(FOLDER), help="folder for the ngspice runs")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        accepted = misses.load()
        lines, found, _ = check(arguments.view, arguments.folder)
    except (PumpCheckError, spice.SpiceError, design.DesignError, devices.DeviceTableError,
            model.ModelError, misses.MissListError) as error:
        print(f"pumpcheck: {error}", file=sys.stderr)
        print("pumpcheck: FAIL")
        return 1

    for corner, check_name, status, text in lines:
        print(f"{corner:8s} {check_name:10s} {status:5s} {text}")
    unlisted, stale = judge(found, accepted)
    for miss in unlisted:
        print(f"pumpcheck: unlisted miss {' '.join(miss)}")
    for miss in stale:
        print(f"pumpcheck: listed miss {' '.join(miss)} did not happen, so remove it from {misses.LIST.name}")
    errors = sum(1 for line in lines if line[2] == "error")
    print(f"pumpcheck: {len(found)} misses, {len(unlisted)} unlisted, {len(stale)} stale, "
          f"{errors} checks that could not run, {time.monotonic() - start:.1f} s")
    if unlisted or stale or errors:
        print("pumpcheck: FAIL")
        return 1
    print("pumpcheck: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
