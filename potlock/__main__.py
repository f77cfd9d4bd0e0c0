"""Command line of the sizing tool."""

import importlib
import sys

# each command's module is imported only when it runs, since the search pulls in every bench
COMMANDS = {"size": "sizing", "codes": "codes", "search": "search", "wiring": "wiring", "optical": "optical",
            "spread": "sensitivity"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: python -m potlock {{{','.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    module = importlib.import_module(f".{COMMANDS[argv[0]]}", __package__)
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
