"""The charge bench: a warm start at 10 fC, then a ladder of lower charges, each at its own balance."""

import argparse
import os
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import codes, design, model, spice
from . import counters, lock, pulses, warm

ROOT = Path(__file__).resolve().parent.parent.parent
FOLDER = ROOT / "build" / "benches" / "charge"
COMMAND = "python3 -m potlock.benches.charge"

WINDOW_PERIODS = 64

# The ladder runs from 10 fC down by 2^(-1/4) a step. CI stops at 2.5 fC, a quarter of the row's
# limit; --floor takes it lower for the datasheet.
FLOOR_FC = 2.5


class ChargeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Step:
    charge_fc: float
    locked: bool
    reason: str
    vauto: float | None = None
    delay_s: float | None = None
    spread_ps: float | None = None
    delay_left_s: float | None = None


def lock_limits(limits=spice.LIMITS):
    """The count difference and phase spread that lock_2ghz and lock_phase allow."""
    try:
        with open(limits, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
        return float(rows["lock_2ghz"]["max"]), float(rows["lock_phase"]["max"])
    except OSError as error:
        raise ChargeError(f"cannot read the specification {limits}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError):
        raise ChargeError(f"the specification {limits} has no readable lock_2ghz and lock_phase rows") from None


def ladder(floor_fc=FLOOR_FC):
    steps = [charge for charge in pulses.LADDER_FC if charge >= floor_fc - 1e-9]
    if not steps or steps[0] != pulses.LADDER_FC[0]:
        raise ChargeError(f"a floor of {floor_fc:g} fC leaves no step of the ladder")
    return steps


def least_charge(steps):
    """The lowest charge of the unbroken run of locked steps from the first, or None when the first fails."""
    lowest = None
    for step in steps:
        if not step.locked:
            break
        lowest = step.charge_fc
    return lowest


def guess(balances, charges, charge, settled):
    """Where this step's balance should lie: on a line through the last two steps, or at the last one."""
    if not balances:
        return settled
    if len(balances) == 1:
        return balances[-1]
    slope = (balances[-1] - balances[-2]) / (charges[-1] - charges[-2])
    return balances[-1] + slope * (charge - charges[-1])


def judge_step(result, limits):
    """Why the counts do not show lock, or nothing."""
    most_difference, most_spread = limits
    if result.count_difference > most_difference:
        return f"{result.pulse_count} pulses and {result.edge_count} edges"
    if result.phase_spread_ps > most_spread:
        return f"a phase spread of {result.phase_spread_ps:.2f} ps"
    return ""


def count_start(stretch):
    return warm.window_start(stretch) + (stretch - 1) * WINDOW_PERIODS * model.PERIOD_S


def stop_s(stretch):
    return warm.window_start(stretch) + (WINDOW_PERIODS * stretch + 3) * model.PERIOD_S


def run_ladder(bench, settled, floor_fc=FLOOR_FC, stretch=1, limits=None, report=print):
    """Every step down to the first that fails; raises when the 10 fC step cannot be judged.

    A lower step whose delay does not settle within the bound after three free runs, or whose run
    cannot be counted because the ring slips past every window tried, ends the ladder, so the least
    charge is then taken from the steps above it.
    """
    limits = limits or lock_limits()
    runs = warm.Warm(bench, COMMAND, stretch)
    steps, balances, charges = [], [], []
    offset = 0.0
    for index, charge in enumerate(ladder(floor_fc)):
        name = f"step{index}_{charge:g}fc"
        try:
            found = runs.balance(name, charge, guess(balances, charges, charge, settled))
        except warm.WarmError as error:
            if not steps:
                raise ChargeError(f"10 fC: {error}") from None
            steps.append(Step(charge, False, f"no balance: {error}"))
            break
        balances.append(found.vauto)
        charges.append(charge)

        try:
            _, _, result, settle, _ = runs.settled_free(f"{name}_count", f"charge bench, {charge:g} fC", charge,
                                                        found, stop_s(stretch), count_start(stretch), WINDOW_PERIODS,
                                                        offset)
        except counters.MeasureError as error:
            if not steps:
                raise ChargeError(f"10 fC: {error}") from None
            steps.append(Step(charge, False, f"cannot be counted: {error}"))
            break
        failure = judge_step(result, limits)
        if failure:
            steps.append(Step(charge, False, failure, settle.vauto))
            break
        if abs(settle.delay_left_s) > warm.SETTLE_LIMIT_S:
            reason = (f"{settle.delay_left_s * 1e12:.2f} ps of delay is still to settle "
                      f"({settle.vauto_left * 1e3:.2f} mV of vauto), more than {warm.SETTLE_LIMIT_S * 1e12:g} ps")
            if not steps:
                raise ChargeError(f"10 fC: {reason}")
            steps.append(Step(charge, False, f"not settled: {reason}", settle.vauto))
            break
        offset = settle.vauto + settle.vauto_left - found.vauto
        step = Step(charge, True, "", settle.vauto, float(np.mean(result.delays_s)), result.phase_spread_ps,
                    settle.delay_left_s)
        steps.append(step)
        report(f"charge: {charge:g} fC locked at vauto {settle.vauto:.4f} V, held balance {found.vauto:.4f} V "
               f"from {len(found.points)} held runs, delay {step.delay_s * 1e12:.2f} ps, spread "
               f"{step.spread_ps:.2f} ps, {settle.delay_left_s * 1e12:+.3f} ps still to settle")
    return steps, runs.runs


def figure_name(charge_fc):
    return f"delay_ps_at_{charge_fc:g}_fc".replace(".", "p")


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Charge bench: least charge that holds lock.")
    parser.add_argument("--corner", help="run at design time at this corner, outside signoff")
    parser.add_argument("--netlist", default=str(lock.SCHEMATIC))
    parser.add_argument("--folder")
    parser.add_argument("--floor", type=float, default=FLOOR_FC, help="lowest charge of the ladder, fC")
    parser.add_argument("--stretch", type=int, default=1, help="make every settle this many times longer")
    arguments = parser.parse_args(argv)
    environment = os.environ if environment is None else environment

    start, cpu = time.monotonic(), spice.cpu_seconds()
    try:
        if arguments.stretch < 1:
            raise ChargeError(f"--stretch is {arguments.stretch}, and it must be 1 or more")
        if arguments.corner:
            bench = lock.at_corner(arguments.corner, arguments.folder or FOLDER / arguments.corner, arguments.netlist)
        else:
            if arguments.folder is not None:
                raise ChargeError("--folder needs --corner")
            bench, _ = lock.from_signoff(environment)
        steps, runs = run_ladder(bench, warm.settled_vauto(bench.corner), arguments.floor, arguments.stretch)
    except (ChargeError, lock.BenchError, warm.WarmError, spice.SpiceError, design.DesignError, codes.CodesError,
            counters.MeasureError) as error:
        print(f"charge: {error}", file=sys.stderr)
        return 1

    lowest = least_charge(steps)
    for step in steps:
        if step.locked:
            print(f"{figure_name(step.charge_fc)} = {step.delay_s * 1e12:.6g}")
        else:
            print(f"charge: {step.charge_fc:g} fC not locked: {step.reason}")
    print(f"dac_code = {bench.code}")
    if lowest is not None:
        print(f"min_lock_charge_fc = {lowest:g}")
        lefts = [abs(step.delay_left_s) for step in steps if step.locked]
        print(f"settle_left_ps = {max(lefts) * 1e12:.4g}")
    if steps[-1].locked:
        print(f"charge: every step down to the floor of {steps[-1].charge_fc:g} fC held lock")
    print(f"charge: corner {bench.corner}, {runs} runs, {time.monotonic() - start:.0f} s, "
          f"{spice.cpu_seconds() - cpu:.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
