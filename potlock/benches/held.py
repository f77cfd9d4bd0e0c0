"""Bench figures held to our own limits at every corner, against the accepted misses."""

import argparse
import sys
from pathlib import Path

from .. import codes, misses, spice
from ..spice import HELD_LIMITS as LIMITS


class HeldError(RuntimeError):
    pass


def printed(folder, figure):
    """The figure that each corner's run printed into its command.log under folder."""
    values = {}
    for corner in spice.corners():
        log = Path(folder) / corner / "command.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise HeldError(f"cannot read {log}: {error.strerror}") from None
        values[corner] = spice.measures(text, [figure], str(log))[figure]
    return values


def judge(check, values, accepted):
    """Each corner's line, the corners outside the limits and not listed, and listed ones that are inside."""
    figure, least, greatest, unit = LIMITS[check]
    found, lines = set(), []
    for corner in spice.corners():
        if corner not in values:
            raise HeldError(f"no {figure} at {corner}")
        value = values[corner]
        inside = (least is None or value >= least) and (greatest is None or value <= greatest)
        bounds = " ".join(text for text in (f"at least {least}" if least is not None else "",
                                            f"at most {greatest}" if greatest is not None else "") if text)
        lines.append(f"{corner:9s} {figure} {value:.4g} {unit}, {'inside' if inside else 'outside'} {bounds} {unit}")
        if not inside:
            found.add((check, corner, figure))
    unlisted, stale = misses.judge(found, {item for item in accepted if item[0] == check})
    return lines, unlisted, stale


def code_changes(values, committed):
    """Corners whose printed DAC code is not the committed one (design review S1)."""
    lines, wrong = [], []
    for corner in spice.corners():
        if corner not in values or corner not in committed:
            raise HeldError(f"no printed or no committed code at {corner}")
        printed_code, code = values[corner], committed[corner]["code"]
        same = printed_code == code
        lines.append(f"{corner:9s} dac_code {printed_code:g}, committed {code}")
        if not same:
            wrong.append(corner)
    return lines, wrong


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock.benches.held",
                                     description="Hold a printed bench figure to our own limits at every corner.")
    parser.add_argument("check", choices=sorted(LIMITS) + ["code"])
    parser.add_argument("folder", help="run folders, one per corner, each with the command.log of its bench")
    arguments = parser.parse_args(argv)
    try:
        if arguments.check == "code":
            lines, wrong = code_changes(printed(arguments.folder, "dac_code"), codes.load())
            for line in lines:
                print(f"code: {line}")
            for corner in wrong:
                print(f"code: the bench ran at another code than the committed one at {corner}")
            print(f"code: {'FAIL' if wrong else 'PASS'}")
            return 1 if wrong else 0
        values = printed(arguments.folder, LIMITS[arguments.check][0])
        lines, unlisted, stale = judge(arguments.check, values, misses.load())
    except (HeldError, spice.SpiceError, misses.MissListError, codes.CodesError) as error:
        print(f"potlock.benches.held: {error}", file=sys.stderr)
        print(f"{arguments.check}: FAIL, not judged")
        return 2
    for line in lines:
        print(f"{arguments.check}: {line}")
    for _, corner, figure in unlisted:
        print(f"{arguments.check}: {figure} at {corner} is outside its limits and not on the list of accepted misses")
    for _, corner, figure in stale:
        print(f"{arguments.check}: listed miss {figure} at {corner} did not happen, so remove it from "
              "accepted_misses.toml")
    passed = not unlisted and not stale
    print(f"{arguments.check}: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
