"""Structural comparison of one SPICE subcircuit in two netlists."""

import re
import sys
import traceback
from collections import Counter, namedtuple
from decimal import Decimal
from pathlib import Path

SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?")
COMMENT = re.compile(r"\s\$|;")

Instance = namedtuple("Instance", "name kind params nets line")


class CompareError(ValueError):
    pass


class Subcircuit:
    def __init__(self, name, ports, line):
        self.name, self.ports, self.line = name, ports, line
        self.instances = []

    @property
    def nets(self):
        return set(self.ports).union(*(instance.nets for instance in self.instances))


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise CompareError(f"{where} is {text!r}, not a number")
    mantissa, scale = match.groups()
    return Decimal(mantissa).scaleb(SCALES[scale or ""]).normalize()


def show(value):
    for suffix, exponent in SCALES.items():
        if abs(value) >= Decimal(1).scaleb(exponent):
            return f"{value.scaleb(-exponent).normalize():f}{suffix}"
    return f"{value.normalize():f}"


def cards(path):
    """Logical lines of a SPICE file, each with the number of the line it begins on."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CompareError(f"{path} is not a text file") from None

    joined = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("*"):
            continue
        line = COMMENT.split(line)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not joined:
                raise CompareError(f"{path}:{line_number}: continuation line with no card before it to join")
            joined[-1][1] += " " + line[1:]
            continue
        joined.append([line_number, line])
    return joined


def instance(words, line, where):
    name, positional, params = words[0], [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or key in params:
                raise CompareError(f"{where}: {name} has a parameter {word!r} without a name or given twice")
            params[key] = number(value, f"{where}: {name} {key}")
        elif params:
            raise CompareError(f"{where}: {name} has {word!r} after its parameters")
        else:
            positional.append(word)
    if len(positional) < 2:
        raise CompareError(f"{where}: {name} has no cell or model name")
    return Instance(name, positional[-1], tuple(sorted(params.items())), tuple(positional[:-1]), line)


def parse(path):
    subcircuits, current = {}, None
    for line, card in cards(path):
        where = f"{path}:{line}"
        words = re.sub(r"\s*=\s*", "=", card).lower().split()
        keyword = words[0]

        if keyword == ".subckt":
            if current is not None:
                raise CompareError(f"{where}: .subckt inside {current.name}, which has no .ends yet")
            if len(words) < 2:
                raise CompareError(f"{where}: .subckt without a name")
            name, ports = words[1], words[2:]
            if any("=" in port or port == "params:" for port in ports):
                raise CompareError(f"{where}: parameters on .subckt {name} are not read by this comparison")
            if len(set(ports)) != len(ports):
                raise CompareError(f"{where}: .subckt {name} names a port twice")
            if name in subcircuits:
                first = subcircuits[name].line
                raise CompareError(f"{where}: subcircuit {name} is defined twice, first at line {first}")
            current = subcircuits[name] = Subcircuit(name, ports, line)

        elif keyword == ".ends":
            if current is None:
                raise CompareError(f"{where}: .ends with no open .subckt")
            if words[1:] not in ([], [current.name]):
                raise CompareError(f"{where}: .ends {' '.join(words[1:])} does not close {current.name}")
            nets = current.nets
            for item in current.instances:
                if item.kind in nets:
                    raise CompareError(f"{path}:{item.line}: {item.name} ends on the net {item.kind}, "
                                       f"so it has no cell or model name")
            current = None

        elif keyword == ".end":
            if current is not None or len(words) > 1:
                raise CompareError(f"{where}: misplaced .end")
            break

        elif keyword.startswith("x"):
            # Instances outside any subcircuit are read for errors and then dropped.
            item = instance(words, line, where)
            if current is not None:
                if any(other.name == item.name for other in current.instances):
                    raise CompareError(f"{where}: instance {item.name} is named twice in {current.name}")
                current.instances.append(item)

        else:
            raise CompareError(f"{where}: unknown card {keyword!r}")

    if current is not None:
        raise CompareError(f"{path}: .subckt {current.name} at line {current.line} has no .ends")
    return subcircuits


def read(path, name):
    """The named subcircuit of a file, and every subcircuit the file defines."""
    subcircuits = parse(path)
    name = name.lower()
    if name not in subcircuits:
        raise CompareError(f"{path}: no subcircuit {name}")
    circuit = subcircuits[name]
    if not circuit.instances:
        raise CompareError(f"{path}: subcircuit {name} is empty")
    for item in circuit.instances:
        cell = subcircuits.get(item.kind)
        if cell is not None and len(cell.ports) != len(item.nets):
            raise CompareError(f"{path}:{item.line}: {item.name} has {len(item.nets)} nets "
                               f"but {cell.name} has {len(cell.ports)} ports")
    return circuit, subcircuits


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def sizes(params):
    return " ".join(f"{key}={show(value)}" for key, value in params)


def sized(kind, params):
    return " ".join(filter(None, (kind, sizes(params))))


def describe(item):
    return f"{item.name} ({sized(item.kind, item.params)} on {' '.join(item.nets)})"


# the levels of difference, each run only when the ones before it find none

def kinds(first, second):
    a, b = Counter(i.kind for i in first.instances), Counter(i.kind for i in second.instances)
    return [f"{kind}: {count(a[kind], 'instance')} against {b[kind]}"
            for kind in sorted(a | b) if a[kind] != b[kind]]


def sized_kinds(first, second):
    a = Counter((i.kind, i.params) for i in first.instances)
    b = Counter((i.kind, i.params) for i in second.instances)
    return [f"{sized(kind, params)}: {count(a[kind, params], 'instance')} against {b[kind, params]}"
            for kind, params in sorted(a | b, key=str) if a[kind, params] != b[kind, params]]


def port_pins(first, second, pin_name):
    def tally(circuit):
        ports = set(circuit.ports)
        return Counter((net, i.kind, pin) for i in circuit.instances for pin, net in enumerate(i.nets) if net in ports)

    a, b = tally(first), tally(second)
    differences = []
    for net, kind, pin in sorted(a | b):
        key = net, kind, pin
        if a[key] != b[key]:
            differences.append(f"{net}: {count(a[key], 'connection')} to {kind} {pin_name(kind, pin)} "
                               f"in the first, {b[key]} in the second")
    return differences


def refine(circuits, colours):
    """Colour refinement of nets until the partition stops splitting.

    One table of colours serves all circuits, so a colour means the same in each.
    """
    while True:
        table, updated = {}, []
        for circuit, colour in zip(circuits, colours):
            touches = {net: [] for net in colour}
            for item in circuit.instances:
                signature = (item.kind, item.params, tuple(colour[net] for net in item.nets))
                for pin, net in enumerate(item.nets):
                    touches[net].append((signature, pin))
            updated.append({net: table.setdefault((colour[net], tuple(sorted(touches[net]))), len(table))
                            for net in colour})
        if len(table) == len({c for colour in colours for c in colour.values()}):
            return updated
        colours = updated


def signatures(circuit, colour):
    return Counter((i.kind, i.params, tuple(colour[net] for net in i.nets)) for i in circuit.instances)


def seeds(circuit):
    ports = set(circuit.ports)
    return {net: f"port {net}" if net in ports else "inner" for net in circuit.nets}


def isomorphic(first, second, colours):
    """Whether some one-to-one map of inner nets makes the circuits equal, given nets already coloured."""
    colours = refine((first, second), colours)
    if signatures(first, colours[0]) != signatures(second, colours[1]):
        return False
    tied = next((c for c, n in Counter(colours[0].values()).items() if n > 1), None)
    if tied is None:
        return True

    # tie one net of the first to each candidate of the second in turn
    net = next(n for n, c in colours[0].items() if c == tied)
    for candidate in [n for n, c in colours[1].items() if c == tied]:
        marked = [dict(colours[0]), dict(colours[1])]
        marked[0][net] = marked[1][candidate] = -1
        if isomorphic(first, second, marked):
            return True
    return False


def wiring(first, second):
    colours = refine((first, second), (seeds(first), seeds(second)))
    a, b = signatures(first, colours[0]), signatures(second, colours[1])
    if a == b:
        if isomorphic(first, second, colours):
            return []
        return ["the inner nets are wired differently, though each net looks alike from its own instances"]

    differences = []
    for key in sorted(a | b, key=str):
        if a[key] != b[key]:
            circuit, colour = (first, colours[0]) if a[key] else (second, colours[1])
            example = next(i for i in circuit.instances
                           if (i.kind, i.params, tuple(colour[net] for net in i.nets)) == key)
            differences.append(f"{count(a[key], 'instance')} like {describe(example)} in the first, "
                               f"{b[key]} in the second")
    return differences


def compare(path_a, path_b, name):
    """Plain differences between the subcircuits called name in two files, empty when they are the same circuit."""
    (first, library_a), (second, library_b) = read(path_a, name), read(path_b, name)

    def pin_name(kind, pin):
        cell = library_a.get(kind) or library_b.get(kind)
        return f"pin {cell.ports[pin]}" if cell and pin < len(cell.ports) else f"pin {pin + 1}"

    differences = []
    if first.ports != second.ports:
        differences.append(f"ports: {' '.join(first.ports)} in the first, {' '.join(second.ports)} in the second")
    for level in (kinds, sized_kinds, lambda a, b: port_pins(a, b, pin_name), wiring):
        found = level(first, second)
        if found:
            return differences + found
    return differences


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m potlock.compare FILE_A FILE_B SUBCKT", file=sys.stderr)
        return 2
    try:
        differences = compare(*argv)
    except CompareError as error:
        print(f"potlock.compare: {error}", file=sys.stderr)
        return 2
    except Exception:
        # An uncaught exception exits 1, which here would read as a difference.
        traceback.print_exc()
        return 2
    for difference in differences:
        print(difference)
    if differences:
        return 1
    print(f"{argv[2]}: same circuit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
