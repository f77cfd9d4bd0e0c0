"""python -m potlock.layout.merge OUTPUT.gds INPUT.gds...: one library of every drawn cell."""

import sys

import klayout.db as kdb


def merge(output, inputs):
    layout = kdb.Layout()
    layout.dbu = 0.001
    options = kdb.LoadLayoutOptions()

    # a cell already read (dac_unit inside reset_stack.gds) is kept, not drawn twice
    options.cell_conflict_resolution = kdb.LoadLayoutOptions.CellConflictResolution.SkipNewCell
    for path in inputs:
        layout.read(path, options)
    layout.write(output)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m potlock.layout.merge OUTPUT.gds INPUT.gds...", file=sys.stderr)
        return 2
    merge(argv[0], argv[1:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
