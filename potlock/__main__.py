"""Command line of the sizing tool."""

import sys

from . import codes, optical, search, sizing

COMMANDS = {"size": sizing.main, "codes": codes.main, "search": search.main, "optical": optical.main}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: python -m potlock {{{','.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
