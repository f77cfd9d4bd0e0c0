"""The duty loop's settling from a cold start, the model against the long cold-start runs."""

import argparse
import sys
from pathlib import Path

from . import codes, design, devices, misses, model, wiring

CORNERS = ("tt", "ss_1v14")
LIMIT = 0.20
CHECK = "settling"


class StartupError(RuntimeError):
    pass


def measured(settled, name):
    """The recorded settling time of vauto in s and the run that made it."""
    entry = settled.get(name)
    if entry is None:
        raise StartupError(f"the committed codes have no settled operating point for {name}")
    value = entry.get("settle_vauto_ns")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise StartupError(f"the settled operating point of {name} has no settle_vauto_ns; run "
                           "python -m potlock.benches.settled")
    return value * 1e-9, entry["run"]


def predicted(receiver, code):
    """The model's settling time in s, or None with the reason where it finds no settle."""
    try:
        value = receiver.settling(code)
    except model.ModelError as error:
        return None, str(error)
    if value is None:
        return None, f"{receiver.corner}: the model finds no lock at code {code}"
    return value, ""


def judge(rows, accepted, limit=LIMIT):
    """Rows are (check, corner, item, model, measured); a model figure of None is a miss of any size."""
    found = {(check, corner, item) for check, corner, item, value, reference in rows
             if value is None or abs(value / reference - 1) > limit}
    return (found, *misses.judge(found, {entry for entry in accepted if entry[0] == CHECK}))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock.startup", description="Compare the model's settling "
                                     "from a cold start with the long cold-start runs on the extracted macro.")
    parser.add_argument("--codes", default=str(codes.CODES))
    parser.add_argument("--wiring", default=str(wiring.VIEW))
    parser.add_argument("--misses", default=str(misses.LIST))
    arguments = parser.parse_args(argv)
    try:
        view, table, nets = design.load(), devices.load(), wiring.load(arguments.wiring)
        committed, settled = codes.load(arguments.codes), codes.settled(arguments.codes)
        rows, notes = [], []
        for name in CORNERS:
            if name not in committed:
                raise StartupError(f"the committed codes have no corner {name}")
            reference, run = measured(settled, name)
            receiver = model.Receiver(view, table, name, wiring=nets)
            value, reason = predicted(receiver, committed[name]["code"])
            rows.append((CHECK, name, "settle_vauto", value, reference))
            notes.append(f"{name}: measured by {run}" + (f"; {reason}" if reason else ""))
        found, unlisted, stale = judge(rows, misses.load(arguments.misses))
    except (StartupError, codes.CodesError, design.DesignError, devices.DeviceTableError, wiring.WiringError,
            model.ModelError, misses.MissListError) as error:
        print(f"potlock.startup: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':8s} {'model':>10s} {'measured':>10s}")
    for check, name, item, value, reference in rows:
        shown = "none" if value is None else f"{value * 1e9:.1f} ns"
        mark = " UNLISTED" if (check, name, item) in unlisted else (" listed" if (check, name, item) in found else "")
        print(f"{name:8s} {shown:>10s} {reference * 1e9:7.1f} ns{mark}")
    for note in notes:
        print(f"startup: {note}")
    for line in misses.lines("startup", unlisted, stale):
        print(line)
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
