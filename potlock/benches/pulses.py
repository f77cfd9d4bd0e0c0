"""Photodiode pulse trains for the benches, written to tests/cases/."""

import argparse
import sys
from pathlib import Path

from .. import model

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases"
COMMAND = "python -m potlock.benches.pulses"

# The charge bench's ladder to three digits: quarter octaves from 10 fC to 5 fC, where the extreme
# corners lose lock, and half octaves below to 1.25 fC.
LADDER_FC = (10.0, 8.41, 7.07, 5.95, 5.0, 3.54, 2.5, 1.77, 1.25)
CHARGES_FC = LADDER_FC


def path(charge_fc, folder=CASES):
    return Path(folder) / f"pulses_{charge_fc:g}fc.spice"


def picoseconds(seconds):
    return f"{seconds * 1e12:.6g}p"


def text(charge_fc):
    """One train: a triangle of 10 ps half-max width at the start of every period, on node `in`."""
    half = model.PULSE_HALF_S
    peak = charge_fc * 1e-15 / half
    points = [(0, 0), (half, 1), (2 * half, 0), (model.PERIOD_S, 0)]
    shape = " ".join(f"{picoseconds(time) if time else 0} {level}" for time, level in points)
    frequency = 1 / model.PERIOD_S / 1e9
    return (f"* photodiode pulses of {charge_fc:g} fC at {frequency:.1f} GHz, written by {COMMAND}\n"
            f"* Triangles of {half * 1e12:g} ps half-max width on a {2 * half * 1e12:g} ps base, "
            f"peak {peak * 1e3:g} mA.\n"
            f"* A current PWL rejects the repeat option r=, so a repeating PWL voltage drives a VCCS.\n"
            f"Vshape shape 0 PWL({shape}) r=0\n"
            f"Gphoto 0 in shape 0 {peak:g}\n")


def write(folder=CASES):
    written = []
    for charge in CHARGES_FC:
        target = path(charge, folder)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text(charge))
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the photodiode pulse trains.")
    parser.add_argument("--folder", default=str(CASES))
    arguments = parser.parse_args(argv)
    for target in write(arguments.folder):
        print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
