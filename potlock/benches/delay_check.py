"""One delay sample again at a 2 ps step and with every settle four times longer, against its own figure."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import codes, design, spice
from . import counters, delay, lock, warm

ROOT = Path(__file__).resolve().parent.parent.parent
FOLDER = ROOT / "build" / "delay_check"
COMMAND = "python -m potlock.benches.delay_check"
CORNER = "tt"

FINE_STEP_S = 2e-12
LONG_STRETCH = 4

# A rising edge taken for a falling one moves the delay by about half a period, 250 ps, and a
# factor of 2 by over 100 ps; the settling bound allows 0.5 ps, so 1 ps catches both with room.
TOLERANCE_PS = 1.0


class CheckError(RuntimeError):
    pass


def recorded(folder):
    """The delay that the sample's own run printed, ps."""
    log = Path(folder) / "command.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise CheckError(f"cannot read {log}: {error.strerror}") from None
    try:
        return spice.measures(text, ["delay_ps"], str(log))["delay_ps"]
    except spice.SpiceError as error:
        raise CheckError(str(error)) from None


def sample_bench(sample, folder):
    """The sample's bench again: its own header, which carries its seed and mismatch, and its netlist."""
    header, cells = Path(sample) / "header.spice", Path(sample) / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise CheckError(f"the sample folder has no {path.name}")
    return lock.at_corner(CORNER, folder, cells, header.resolve())


def compare(name, found_ps, recorded_ps, tolerance_ps=TOLERANCE_PS):
    """The comparison's line and whether it holds."""
    difference = found_ps - recorded_ps
    holds = abs(difference) <= tolerance_ps
    return (f"{name}: {found_ps:.3f} ps against the sample's {recorded_ps:.3f} ps, {difference:+.3f} ps, "
            f"{'within' if holds else 'outside'} {tolerance_ps:g} ps"), holds


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="A delay sample against a finer and a longer run.")
    parser.add_argument("sample", help="the sample's run folder, as signoff sim or signoff run leaves it")
    parser.add_argument("--folder", default=str(FOLDER))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        recorded_ps = recorded(arguments.sample)
        benches = [sample_bench(arguments.sample, folder / "fine"), sample_bench(arguments.sample, folder / "long")]
        with ThreadPoolExecutor(max_workers=2) as pool:
            fine_run = pool.submit(delay.run, benches[0], 0.0, step_s=FINE_STEP_S, report=lambda line: None)
            long_run = pool.submit(delay.run, benches[1], 0.0, stretch=LONG_STRETCH, report=lambda line: None)
            fine, long = fine_run.result(), long_run.result()
    except (CheckError, delay.DelayError, lock.BenchError, warm.WarmError, spice.SpiceError, codes.CodesError,
            design.DesignError, counters.MeasureError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        print("delay check: FAIL, not judged")
        return 2

    lines = [compare(f"{FINE_STEP_S * 1e12:g} ps step", fine.delay_s * 1e12, recorded_ps),
             compare(f"settles {LONG_STRETCH} times longer", long.delay_s * 1e12, recorded_ps)]
    for line, _ in lines:
        print(f"delay check: {line}")
    passed = all(holds for _, holds in lines)
    print(f"delay check: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
