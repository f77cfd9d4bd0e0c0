"""Charge per pulse as photocurrent and optical power."""

import argparse
import math
import re
import sys
from pathlib import Path

import sympy as sp

from . import model, spice

RATE_HZ = 1 / model.PERIOD_S
FIGURE = "min_lock_charge_fc"
FOLDER = "build/signoff/clock_receiver/spec/charge"

# A quantum efficiency of at most 1 bounds R by q * lambda / (h * c), 1.37 A/W at the 1.7 um cutoff of
# InGaAs. The command is given no wavelength, so we take 1.5 A/W as a plain bound over silicon and InGaAs.
MAX_RESPONSIVITY = 1.5

# the charge per pulse from the optical swing, Q / C = R E / C
responsivity, energy = sp.Symbol("R", positive=True), sp.Symbol("E", positive=True)
_balance = sp.Eq(model.EQUATIONS["swing"], model.EQUATIONS["optical_swing"])
CHARGE = sp.solve(_balance, model.q)[0]
ENERGY = sp.solve(_balance, energy)[0]
_charge = sp.lambdify((responsivity, energy), CHARGE)
_energy = sp.lambdify((model.q, responsivity), ENERGY)


class OpticalError(ValueError):
    pass


def number(value, name):
    """The value as a finite float, with a clear error for anything else."""
    if isinstance(value, bool):
        raise OpticalError(f"{name} is {value!r}, not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise OpticalError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(result):
        raise OpticalError(f"{name} is {value!r}, not a finite number")
    return result


def positive(value, name):
    result = number(value, name)
    if result <= 0:
        raise OpticalError(f"{name} is {value!r}, and it must be above 0")
    return result


def check_responsivity(value):
    result = positive(value, "the responsivity")
    if result > MAX_RESPONSIVITY:
        raise OpticalError(f"the responsivity is {value!r} A/W, above the {MAX_RESPONSIVITY:g} A/W that a "
                           "silicon or InGaAs photodiode can reach")
    return result


def _result(value, name):
    """A result that overflowed or underflowed from valid inputs is refused rather than printed."""
    if not math.isfinite(value) or value <= 0:
        raise OpticalError(f"the {name} comes out as {value!r}, outside the range of the arithmetic")
    return value


def photocurrent(charge_c, rate_hz=RATE_HZ):
    """Average photocurrent in A of a train of pulses of this charge."""
    return _result(positive(charge_c, "the charge") * positive(rate_hz, "the pulse rate"), "photocurrent")


def power(charge_c, responsivity_a_w, rate_hz=RATE_HZ):
    """Average optical power in W of a train of pulses of this charge."""
    pulse = float(_energy(positive(charge_c, "the charge"), check_responsivity(responsivity_a_w)))
    return _result(pulse * positive(rate_hz, "the pulse rate"), "optical power")


def dbm(power_w):
    return 10 * math.log10(positive(power_w, "the optical power") / 1e-3)


def watts(power_dbm):
    level = number(power_dbm, "the optical power in dBm")
    try:
        result = 1e-3 * 10 ** (level / 10)
    except OverflowError:
        result = math.inf
    return _result(result, "optical power")


def charge_from_power(power_w, responsivity_a_w, rate_hz=RATE_HZ):
    """Charge per pulse in C of a pulse train of this average optical power."""
    pulse = positive(power_w, "the optical power") / positive(rate_hz, "the pulse rate")
    return _result(float(_charge(check_responsivity(responsivity_a_w), pulse)), "charge")


def charge_from_dbm(power_dbm, responsivity_a_w, rate_hz=RATE_HZ):
    return charge_from_power(watts(power_dbm), responsivity_a_w, rate_hz)


def printed(folder):
    """Each corner's least charge in fC from its command.log, or None where the log prints no figure."""
    folder = Path(folder)
    if not folder.is_dir():
        raise OpticalError(f"there is no folder {folder}; run the charge bench first")
    values = {}
    for corner in spice.corners():
        log = folder / corner / "command.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise OpticalError(f"cannot read {log}: {error.strerror}") from None

        # no line at all is the bench's own report that 10 fC did not hold; any other line must read
        if not re.search(rf"^\s*{FIGURE}\b", text, re.MULTILINE | re.IGNORECASE):
            values[corner] = None
            continue
        value = spice.measures(text, [FIGURE], str(log))[FIGURE]
        values[corner] = positive(value, f"{log}: {FIGURE}")
    return values


def row(name, charge_fc, responsivity_a_w):
    charge = charge_fc * 1e-15
    average = power(charge, responsivity_a_w)
    return (f"{name:9s} {charge_fc:9.2f} {photocurrent(charge) * 1e6:11.2f} {average * 1e6:9.2f} "
            f"{dbm(average):8.2f} dBm at {responsivity_a_w:g} A/W")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock optical",
                                     description="The least charge per pulse of each corner as photocurrent "
                                                 "and average optical power at a 2.0 GHz pulse rate.")
    parser.add_argument("--responsivity", required=True, help="photodiode responsivity in A/W")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--folder", default=FOLDER, help="charge bench runs, one folder per corner")
    source.add_argument("--charge-fc", help="convert this one charge per pulse in fC instead")
    arguments = parser.parse_args(argv)

    try:
        responsivity_a_w = check_responsivity(arguments.responsivity)
        if arguments.charge_fc is not None:
            values = {"given": positive(arguments.charge_fc, "the charge")}
        else:
            values = printed(arguments.folder)
        lines = [f"{name:9s} no figure" if value is None else row(name, value, responsivity_a_w)
                 for name, value in values.items()]
    except (OpticalError, spice.SpiceError) as error:
        print(f"potlock optical: {error}", file=sys.stderr)
        return 2

    print(f"{'corner':9s} {'charge fC':>9s} {'current uA':>11s} {'power uW':>9s} {'power':>8s}")
    for line in lines:
        print(line)
    unheld = [name for name, value in values.items() if value is None]
    for name in unheld:
        print(f"{name}: the charge bench printed no {FIGURE}, so lock did not hold even at 10 fC")
    return 1 if unheld else 0


if __name__ == "__main__":
    sys.exit(main())
