"""The pulse-to-edge delay's spread under mismatch, predicted by the model."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import codes, design, devices, misses, model, wiring

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "design" / "mismatch.json"
CORNER = "tt"
LIMIT = 0.20

# The kit's mismatch model as the plan quotes it ("Potlock architecture", section "The sizing tool"): a
# threshold sigma in mV um and a current-factor sigma in % um, each over the root of the gate area.
THRESHOLD_MV_UM = {"n": 3.9, "p": 2.2}
FACTOR_PERCENT_UM = {"n": 0.5, "p": 0.33}

# The derivative is taken over a quarter sigma each way, since the model's lock range can end within
# one sigma of the operating point.
STEP_SIGMA = 0.25

# devices on the delay's path by their role in the model, with the view's device that gives the size
ROLES = (
    ("INV1 NMOS", ("inv1", "n"), ("inverter", "n")),
    ("INV1 PMOS", ("inv1", "p"), ("inverter", "p")),
    ("INV2 NMOS", ("inv2", "n"), ("inverter", "n")),
    ("INV2 PMOS", ("inv2", "p"), ("inverter", "p")),
    ("precharge switch", ("precharge", "switch"), ("precharge", "switch")),
    ("precharge source", ("precharge", "source"), ("precharge", "source")),
    ("reset NMOS", ("front_end", "reset"), ("front_end", "reset")),
    ("DAC unit sources", ("dac_unit", "source"), ("dac_unit", "source")),
    ("DAC unit switches", ("dac_unit", "switch"), ("dac_unit", "switch")),
    ("reference load", ("bias", "load"), ("bias", "load")),
    ("DAC reference diode", ("bias", "ndiode"), ("bias", "ndiode")),
    ("pump bias NMOS", ("bias", "nmirror"), ("bias", "nmirror")),
    ("pump bias PMOS diode", ("bias", "pdiode"), ("bias", "pdiode")),
    ("pump PMOS source", ("charge_pump", "psource"), ("charge_pump", "psource")),
    ("pump PMOS switch", ("charge_pump", "pswitch"), ("charge_pump", "pswitch")),
    ("pump NMOS switch", ("charge_pump", "nswitch"), ("charge_pump", "nswitch")),
    ("pump NMOS source", ("charge_pump", "nsource"), ("charge_pump", "nsource")),
)

# INV3 and INV4 carry the edge from `reset` to `out`, which the model does not follow
NOT_MODELLED = ("INV3", "INV4")


class SensitivityError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    label: str
    parameter: str
    sigma: float
    ps_per_sigma: float


@dataclass(frozen=True)
class Prediction:
    code: int
    nominal_ps: float
    rows: tuple

    @property
    def sigma_ps(self):
        return math.sqrt(sum(row.ps_per_sigma ** 2 for row in self.rows))


def sigmas(kind, width, length, count=1):
    """Threshold sigma in V and current-factor sigma, for count devices shifting as one."""
    root = math.sqrt(width * length * count)
    return THRESHOLD_MV_UM[kind] * 1e-3 / root, FACTOR_PERCENT_UM[kind] * 1e-2 / root


def units_on(view, code):
    return sum(weight for bit, weight in enumerate(view.weights) if code >> bit & 1)


def delay(view, table, corner, code, wiring_nets, mismatch=None):
    """The model's delay from the pulse's start to `reset` at half the supply, in s, or None without lock."""
    state = model.Receiver(view, table, corner, None, wiring_nets, mismatch).lock(code)
    return None if state is None else state["reset_rise"]


def locking_code(view, table, corner, code, wiring_nets):
    """The committed code where the model locks there, else the nearest code where it does, lower first."""
    for distance in range(64):
        for trial in (code - distance, code + distance):
            if 1 <= trial <= 63 and delay(view, table, corner, trial, wiring_nets) is not None:
                return trial
    raise SensitivityError(f"{corner}: the model locks at no code")


def slope(base, plus, minus):
    """ps per step from a central difference, or one-sided where one side lost lock."""
    if plus is not None and minus is not None:
        return (plus - minus) / 2
    if plus is not None:
        return plus - base
    if minus is not None:
        return base - minus
    return None


def predict(view, table, corner, code, wiring_nets):
    """Each role's delay change per sigma at the model's lock, threshold and current factor apart."""
    base = delay(view, table, corner, code, wiring_nets)
    if base is None:
        raise SensitivityError(f"{corner}: the model finds no lock at code {code}")
    count = units_on(view, code)
    rows = []
    for label, role, sized in ROLES:
        device = view.device(*sized)
        share = count if role[0] == "dac_unit" else 1
        threshold, factor = sigmas(device.kind, device.w, device.l, share)
        for parameter, sigma, shift in (("threshold", threshold, lambda step: (step, 1.0)),
                                        ("factor", factor, lambda step: (0.0, 1.0 + step))):
            step = STEP_SIGMA * sigma
            plus = delay(view, table, corner, code, wiring_nets, {role: shift(step)})
            minus = delay(view, table, corner, code, wiring_nets, {role: shift(-step)})
            change = slope(base, plus, minus)
            if change is None:
                raise SensitivityError(f"{corner}: the model loses lock at code {code} with {label}'s {parameter} "
                                       f"a quarter sigma either way")
            rows.append(Row(label, parameter, sigma, change / STEP_SIGMA * 1e12))
    return Prediction(code, base * 1e12, tuple(rows))


def study_sigma(path=STUDY):
    """Root-sum-square sigma and code of the mismatch study on the extracted macro."""
    try:
        data = json.loads(Path(path).read_text())
        return float(data["rss_sigma_ps"]), int(data["code"]), data["about"]
    except OSError as error:
        raise SensitivityError(f"cannot read the mismatch study {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise SensitivityError(f"the mismatch study {path} has no readable rss_sigma_ps, code and about") from None


def monte_carlo_sigma(folder):
    """Sigma of the delay samples of a sign-off run."""
    from .benches import spread
    try:
        found = spread.samples(folder, spread.sample_count())
        return spread.spread([entry[spread.FIGURE] for entry in found]).sigma
    except spread.SpreadError as error:
        raise SensitivityError(str(error)) from None


def judge(rows, accepted, limit=LIMIT):
    """Rows are (check, corner, item, model, measured); the misses past the limit, unlisted and stale."""
    found = {(check, corner, item) for check, corner, item, predicted, measured in rows
             if abs(predicted / measured - 1) > limit}
    compared = {(check, corner, item) for check, corner, item, _, _ in rows}
    return (found, *misses.judge(found, accepted & compared))


def report(prediction, committed):
    lines = [f"spread: {CORNER} at code {prediction.code}, the model's delay from the pulse to reset "
             f"{prediction.nominal_ps:.2f} ps"]
    if prediction.code != committed:
        lines.append(f"spread: the model finds no lock at the committed code {committed}, so it is taken at code "
                     f"{prediction.code}, the nearest code where it locks")
    lines.append(f"{'device':22s} {'parameter':10s} {'sigma':>10s} {'ps/sigma':>9s} {'share':>7s}")
    total = prediction.sigma_ps ** 2 or 1.0
    for row in sorted(prediction.rows, key=lambda row: (-abs(row.ps_per_sigma), row.label, row.parameter)):
        size = f"{row.sigma * 1e3:.2f} mV" if row.parameter == "threshold" else f"{row.sigma * 100:.3f} %"
        lines.append(f"{row.label:22s} {row.parameter:10s} {size:>10s} {row.ps_per_sigma:+9.3f} "
                     f"{row.ps_per_sigma ** 2 / total * 100:6.1f}%")
    lines.append(f"spread: predicted sigma {prediction.sigma_ps:.3f} ps; {' and '.join(NOT_MODELLED)} are not "
                 "in the model")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock spread", description="Predict the delay's sigma under "
                                     "mismatch at tt and compare it with the mismatch study and the Monte Carlo.")
    parser.add_argument("--results", help="the delay bench's run folders of a sign-off run, for the Monte Carlo")
    parser.add_argument("--study", default=str(STUDY))
    parser.add_argument("--wiring", default=str(wiring.VIEW))
    parser.add_argument("--misses", default=str(misses.LIST))
    arguments = parser.parse_args(argv)
    try:
        view, table = design.load(), devices.load()
        nets = wiring.load(arguments.wiring)
        committed = codes.load()[CORNER]["code"]
        study, study_code, about = study_sigma(arguments.study)
        measured = [("spread", CORNER, "sigma_study", study)]
        if arguments.results:
            measured.append(("spread", CORNER, "sigma_monte_carlo", monte_carlo_sigma(arguments.results)))
        code = locking_code(view, table, CORNER, committed, nets)
        prediction = predict(view, table, CORNER, code, nets)
        rows = [(check, corner, item, prediction.sigma_ps, value) for check, corner, item, value in measured]
        found, unlisted, stale = judge(rows, misses.load(arguments.misses))
    except (SensitivityError, design.DesignError, devices.DeviceTableError, wiring.WiringError, codes.CodesError,
            model.ModelError, misses.MissListError) as error:
        print(f"potlock spread: {error}", file=sys.stderr)
        return 1
    for line in report(prediction, committed):
        print(line)
    print(f"spread: the mismatch study on the extracted macro at code {study_code} gives {study:.3f} ps ({about})")
    for check, corner, item, predicted, value in rows:
        mark = " UNLISTED" if (check, corner, item) in unlisted else (" listed" if (check, corner, item) in found
                                                                      else "")
        print(f"{check:8s} {corner:4s} {item:18s} model {predicted:8.3f} ps against {value:8.3f} ps "
              f"{(predicted / value - 1) * 100:+6.1f}%{mark}")
    for line in misses.lines("spread", unlisted, stale):
        print(line)
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
