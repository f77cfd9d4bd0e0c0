"""The netlister: one SPICE subcircuit per cell, from the sizing view."""

import argparse
import sys
from pathlib import Path

from . import design

CODES = [f"code{bit}" for bit in range(design.DAC_BRANCHES)]

PORTS = {
    "inverter": ["in", "out", "vdd", "vss"],
    "precharge": ["in", "reset", "vauto", "vdd"],
    "front_end": ["in", "n1", "reset", "vauto", "tail", "vdd", "vss"],
    "dac_unit": ["top", "code", "bias", "vss"],
    "dac_dummy": ["vss"],
    "reset_stack": ["tail", *CODES, "nbias", "vss"],
    "bias": ["nbias", "pbias", "vdd", "vss"],
    "charge_pump": ["out_b", "nbias", "pbias", "vauto", "vdd", "vss"],
    "vauto_cap": ["vauto", "vss"],
    "clock_receiver": ["in", "out", *CODES, "vdd", "vss"],
}

CELLS = list(PORTS)
LEAVES = CELLS[:-1]


def mos(name, drain, gate, source, bulk, device):
    return (f"X{name} {drain} {gate} {source} {bulk} {device.model} "
            f"w={device.w:g}u l={device.l:g}u ng=1 m=1")


def subckt(cell, lines):
    return "\n".join([f".subckt {cell} {' '.join(PORTS[cell])}", *lines, f".ends {cell}", ""])


def inverter(view):
    return [mos("n", "out", "in", "vss", "vss", view.device("inverter", "n")),
            mos("p", "out", "in", "vdd", "vdd", view.device("inverter", "p"))]


def precharge(view):
    return [mos("switch", "mid", "reset", "vdd", "vdd", view.device("precharge", "switch")),
            mos("source", "in", "vauto", "mid", "vdd", view.device("precharge", "source"))]


def front_end(view):
    return ["Xinv1 in n1 vdd vss inverter",
            "Xprecharge in reset vauto vdd precharge",
            mos("reset", "in", "reset", "tail", "vss", view.device("front_end", "reset"))]


def dac_unit(view):
    return [mos("switch", "top", "code", "mid", "vss", view.device("dac_unit", "switch")),
            mos("source", "mid", "bias", "vss", "vss", view.device("dac_unit", "source"))]


def dac_dummy(view):
    return [mos("switch", "vss", "vss", "mid", "vss", view.device("dac_unit", "switch")),
            mos("source", "mid", "vss", "vss", "vss", view.device("dac_unit", "source"))]


def reset_stack(view):
    lines = []
    for bit, weight in enumerate(view.weights):
        for unit in range(weight):
            lines.append(f"Xbit{bit}_{unit} tail code{bit} nbias vss dac_unit")

    # one dummy at each end of every row
    units = sum(view.weights)
    rows = -(-units // view.units_per_row)
    for row in range(rows):
        lines.append(f"Xdummy{row}_left vss dac_dummy")
        lines.append(f"Xdummy{row}_right vss dac_dummy")
    return lines


def bias(view):
    return [mos("load", "nbias", "vss", "vdd", "vdd", view.device("bias", "load")),
            mos("ndiode", "nbias", "nbias", "vss", "vss", view.device("bias", "ndiode")),
            mos("nmirror", "pbias", "nbias", "vss", "vss", view.device("bias", "nmirror")),
            mos("pdiode", "pbias", "pbias", "vdd", "vdd", view.device("bias", "pdiode"))]


def charge_pump(view):
    # Both switches on out_b, as a pump switched by out reverses the loop's sense. The switches sit at the
    # rails so that no node swings to a rail between the sources and vauto and dumps its charge there.
    return [mos("pswitch", "pmid", "out_b", "vdd", "vdd", view.device("charge_pump", "pswitch")),
            mos("psource", "vauto", "pbias", "pmid", "vdd", view.device("charge_pump", "psource")),
            mos("nsource", "vauto", "nbias", "nmid", "vss", view.device("charge_pump", "nsource")),
            mos("nswitch", "nmid", "out_b", "vss", "vss", view.device("charge_pump", "nswitch"))]


def vauto_cap(view):
    # one line a finger, as the tiler draws them
    cap = view.device("vauto_cap", "cap")
    return [mos(f"cap{index}", "vss", "vauto", "vss", "vss", design.Device(cap.model, width / 1000, cap.l))
            for index, width in enumerate(design.fingers(cap.w_nm))]


def clock_receiver(view):
    return ["Xfront_end in n1 reset vauto tail vdd vss front_end",
            "Xinv2 n1 reset vdd vss inverter",
            f"Xreset_stack tail {' '.join(CODES)} nbias vss reset_stack",
            "Xinv3 reset out_b vdd vss inverter",
            "Xinv4 out_b out vdd vss inverter",
            "Xbias nbias pbias vdd vss bias",
            "Xpump out_b nbias pbias vauto vdd vss charge_pump",
            "Xcap vauto vss vauto_cap"]


WRITERS = {cell: globals()[cell] for cell in CELLS}


def netlist(cell, view):
    if cell not in WRITERS:
        raise KeyError(f"no cell named {cell}")
    return f"* {cell}, written by potlock.netlist from the sizing view\n" + subckt(cell, WRITERS[cell](view))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock.netlist", description="Write cells' subcircuits.")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("cells", nargs="+", metavar="CELL", choices=CELLS)
    parser.add_argument("--view", default=design.VIEW, help="sizing view (default: the committed one)")
    arguments = parser.parse_args(argv)
    try:
        view = design.load(arguments.view)
    except design.DesignError as error:
        print(f"potlock.netlist: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("".join(netlist(cell, view) for cell in arguments.cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
