"""Wiring capacitance of the receiver's timing nets, from the extracted macro."""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VIEW = ROOT / "design" / "wiring.json"
NETLIST = ROOT / "build" / "extracted" / "clock_receiver.spice"
COMMAND = "python -m potlock wiring"
CELL = "clock_receiver"

NETS = ("in", "n1", "reset", "tail", "vauto", "out_b", "nbias")

# what the model carried before it read the extraction, which the committed sizing view was sized with
ESTIMATE = {"in": 0.5e-15, "n1": 0.0, "reset": 0.0, "tail": 0.5e-15, "vauto": 2e-15, "out_b": 0.0, "nbias": 0.0}

# a committed figure is stale when a fresh extraction moves it by more than either bound
RELATIVE_LIMIT = 0.10
ABSOLUTE_LIMIT_F = 1e-15

VALUE = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class WiringError(ValueError):
    pass


def capacitance(text, where):
    """A SPICE capacitance value with an optional scale letter, in farads."""
    lowered = text.lower()
    match = VALUE.match(lowered)
    suffix = lowered[match.end():] if match else None
    if match is None or suffix[:1] not in SCALE:
        raise WiringError(f"{where}: capacitance {text!r} is not a number")
    value = float(match.group()) * SCALE[suffix[:1]]
    if not math.isfinite(value) or value < 0:
        raise WiringError(f"{where}: capacitance {text!r} is negative or not finite")
    return value


def extracted(path=NETLIST, cell=CELL):
    """Sum of the extracted capacitors on each timing net of the macro's subcircuit, in farads.

    A capacitor between two nets counts fully on each, since the model treats every node's load as
    grounded; a timing net that the subcircuit does not name at all fails.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WiringError(f"cannot read the extracted netlist {path}: {error.strerror}") from None

    inside, seen, found = False, set(), {net: 0.0 for net in NETS}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = True
            seen.update(fields[2:])
            continue
        if not inside:
            continue
        if word == ".ends":
            break
        if word.startswith("c"):
            if len(fields) < 4:
                raise WiringError(f"{path}:{number}: capacitor line has no value: {line.strip()}")
            value = capacitance(fields[3], f"{path}:{number}")
            for net in {fields[1], fields[2]}:
                if net in found:
                    found[net] += value
        seen.update(fields[1:])
    if not inside:
        raise WiringError(f"{path} has no subcircuit {cell}")
    missing = [net for net in NETS if net not in seen]
    if missing:
        raise WiringError(f"{path}: subcircuit {cell} has no net {', '.join(missing)}")
    return found


def load(path=VIEW):
    """The committed wiring view as farads per net."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise WiringError(f"cannot read the wiring view {path}: {error.strerror}") from None
    except ValueError as error:
        raise WiringError(f"wiring view {path} is not JSON: {error}") from None
    nets = data.get("nets_ff") if isinstance(data, dict) else None
    if not isinstance(nets, dict):
        raise WiringError(f"wiring view {path} has no nets_ff table")
    found = {}
    for net in NETS:
        value = nets.get(net)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise WiringError(f"wiring view {path}: net {net} has {value!r} fF, not a capacitance")
        found[net] = value * 1e-15
    return found


def stale(committed, fresh, relative=RELATIVE_LIMIT, absolute=ABSOLUTE_LIMIT_F):
    """Nets whose committed figure a fresh extraction moves by more than 10 % or by more than 1 fF."""
    lines = []
    for net in NETS:
        old, new = committed[net], fresh[net]
        change = abs(new - old)
        if change > absolute or change > relative * new:
            lines.append(f"{net}: committed {old * 1e15:.3f} fF, extracted {new * 1e15:.3f} fF")
    return lines


def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise WiringError("cannot name the commit: git rev-parse failed")
    return result.stdout.strip()


def write(found, path=VIEW, netlist=NETLIST, commit=None):
    commit = commit or revision()
    try:
        shown = Path(netlist).resolve().relative_to(ROOT)
    except ValueError:
        shown = Path(netlist)
    data = {
        "about": (f"Wiring capacitance of each timing net of the clock receiver, in fF. Generated by {COMMAND} "
                  "from the macro that signoff extract writes, as the sum of the extracted capacitors on each net; "
                  "do not edit it, run the command again after the layout changes."),
        "run": f"{COMMAND} at commit {commit} from {shown}",
        "nets_ff": {net: round(found[net] * 1e15, 3) for net in NETS},
    }
    Path(path).write_text(json.dumps(data, indent=2) + "\n")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the wiring view from the extracted macro, "
                                     "or check the committed one against it.")
    parser.add_argument("--netlist", default=str(NETLIST), help="extracted macro (signoff extract makes it)")
    parser.add_argument("--view", default=str(VIEW))
    parser.add_argument("--check", action="store_true", help="compare the committed view with the netlist")
    arguments = parser.parse_args(argv)
    try:
        fresh = extracted(arguments.netlist)
        if arguments.check:
            lines = stale(load(arguments.view), fresh)
        else:
            write(fresh, arguments.view, arguments.netlist)
            lines = []
    except WiringError as error:
        print(f"potlock wiring: {error}", file=sys.stderr)
        return 1
    for net in NETS:
        print(f"{net:6s} {fresh[net] * 1e15:8.3f} fF")
    for line in lines:
        print(f"potlock wiring: stale, {line}", file=sys.stderr)
    if lines:
        print(f"potlock wiring: the wiring view is stale; run {COMMAND} and size again", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
