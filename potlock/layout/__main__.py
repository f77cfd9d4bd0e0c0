"""Drawing one cell from the command line."""

import argparse
import sys

from .. import design
from . import blocks, cells, macro, tech
from .canvas import new_layout

DRAWN = ["inverter", "precharge", "front_end", "dac_unit", "dac_dummy", "reset_stack", "bias", "charge_pump",
         "vauto_cap", "clock_receiver"]


def draw(cell, view):
    if cell not in DRAWN:
        raise KeyError(f"no drawing for cell {cell}; drawn cells are {', '.join(DRAWN)}")
    layout = new_layout()
    module = blocks if cell in blocks.CELLS else macro if cell == "clock_receiver" else cells
    getattr(module, cell)(layout, view)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock.layout", description="Draw one cell's GDS.")
    parser.add_argument("cell", choices=DRAWN)
    parser.add_argument("output", help="GDS file to write")
    parser.add_argument("--view", default=design.VIEW, help="sizing view (default: the committed one)")
    arguments = parser.parse_args(argv)
    try:
        layout = draw(arguments.cell, design.load(arguments.view))
    except (design.DesignError, tech.KitError, ValueError) as error:
        print(f"potlock.layout: {error}", file=sys.stderr)
        return 1
    layout.write(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
