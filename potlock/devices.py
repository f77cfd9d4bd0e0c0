"""Device table of the kit's lv transistors at every corner, swept in ngspice."""

import argparse
import bisect
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

HERE = Path(__file__).resolve().parent
TABLE = HERE / "devices.json"
LIMITS = HERE.parent / "signoff" / "clock_receiver.limits.toml"

KIT = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}

LENGTHS = [0.13, 0.26, 0.3, 0.5, 1.0, 2.0, 4.0, 5.0]
WIDTH = 1.0
VGS = [round(0.05 * step, 2) for step in range(27)]
VDS = [0.0, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.3]

# ngspice sweeps the drain in even steps, and we keep the points of VDS
VDS_STEP = 0.025
VGS_STEP = 0.05

# threshold at 100 nA * W / L
VTH_VDS = 0.05
VTH_STEP = 0.005
VTH_CURRENT = 100e-9

FREQUENCY = 100e6
DIGITS = 4
WORKERS = 2
QUANTITIES = ("id", "vth", "cgg_off", "cgg_on", "cgd", "cdb")


class DeviceTableError(ValueError):
    pass


class SweepError(RuntimeError):
    pass


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _key(length):
    try:
        return str(float(length))
    except (TypeError, ValueError):
        raise DeviceTableError(f"length {length!r} is not a number") from None


def corners(limits=LIMITS):
    """The specification's corners, each with its process section of the kit."""
    try:
        spec = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DeviceTableError(f"cannot read the corners from {limits}: {error}") from None
    result = []
    for entry in spec.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise DeviceTableError(f"{limits}: a corner has no {', '.join(missing)}")
        if not (_number(entry["vdd"]) and _number(entry["temp"])):
            raise DeviceTableError(f"{limits}: corner {entry['name']} has a vdd or temp that is not a number")
        result.append({"name": entry["name"], "process": entry["process"], "section": f"mos_{entry['process']}",
                       "vdd": float(entry["vdd"]), "temp": float(entry["temp"])})
    if not result:
        raise DeviceTableError(f"{limits} names no [[corner]]")
    return result


# generator

def kit_files(sections=()):
    """Paths of the kit's corner library and .spiceinit, checked readable."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set, so the kit file $PDK_ROOT/" + KIT + " cannot be found")
    kit = Path(root) / KIT
    spiceinit = Path(root) / SPICEINIT
    try:
        text = kit.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"cannot read the kit file {kit}: {getattr(error, 'strerror', None) or error}") from None
    if not os.access(spiceinit, os.R_OK):
        raise SweepError(f"cannot read the kit's {spiceinit}")
    for section in sections:
        if not re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$", text, re.IGNORECASE | re.MULTILINE):
            raise SweepError(f"the kit file {kit} has no section {section}")
    return kit, spiceinit


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise SweepError("ngspice is not installed or not on PATH") from None
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if not match:
        raise SweepError(f"cannot read the version from 'ngspice -v': {result.stdout.strip()[:200]!r}")
    return f"ngspice-{match.group(1)}"


def read_columns(path):
    """Columns of a wrdata file by vector name. A complex vector has two, real and imaginary."""
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise SweepError(f"ngspice wrote no {path.name}") from None
    if len(lines) < 2:
        raise SweepError(f"{path.name} holds no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SweepError(f"{path.name} line {number}: cannot parse {line.strip()[:80]!r}") from None
        if len(row) != len(names):
            raise SweepError(f"{path.name} line {number}: {len(row)} values under {len(names)} names")
        rows.append(row)
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, []).append([row[index] for row in rows])
    return columns


def _column(columns, name, file, part=0):
    try:
        return columns[name][part]
    except (KeyError, IndexError):
        raise SweepError(f"ngspice wrote no {name} to {file}") from None


def netlist(corner, kit, width=WIDTH):
    lines = [f"* lv devices at corner {corner['name']}, written by potlock.devices",
             f".lib {kit} {corner['section']}",
             f".temp {corner['temp']:g}",
             "Vg g 0 dc 0",
             "Vd d 0 dc 0",
             "Egp gp 0 g 0 -1",
             "Edp dp 0 d 0 -1"]

    # every PMOS has source and bulk at 0 V like the NMOS, and its gate and drain follow the sweep negated
    gates, drains = [], []
    for kind, model in MODELS.items():
        gate, drain = ("g", "d") if kind == "n" else ("gp", "dp")
        for index, length in enumerate(LENGTHS):
            name = f"{kind}{index}"
            lines += [f"Vg{name} {gate} g{name} dc 0",
                      f"Vd{name} {drain} d{name} dc 0",
                      f"X{name} d{name} g{name} 0 0 {model} w={width:g}u l={length:g}u ng=1 m=1"]
            gates.append(f"i(vg{name})")
            drains.append(f"i(vd{name})")
    gates, drains = " ".join(gates), " ".join(drains)

    vdd = corner["vdd"]
    ac = f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"dc vd 0 {VDS[-1]:g} {VDS_STEP:g} vg 0 {VGS[-1]:g} {VGS_STEP:g}",
              f"wrdata sweep.txt v(g) v(d) {drains}",
              f"alter vd dc={VTH_VDS:g}",
              f"dc vg 0 {VGS[-1]:g} {VTH_STEP:g}",
              f"wrdata threshold.txt v(g) {drains}",
              "alter vd dc=0",
              "alter vg dc=0",
              "alter vg acmag=1",
              ac,
              f"wrdata cgg_off.txt {gates}",
              f"alter vg dc={vdd:g}",
              ac,
              f"wrdata cgg_on.txt {gates}",
              f"alter vd dc={vdd:g}",
              "alter vg acmag=0",
              "alter vd acmag=1",
              ac,
              f"wrdata cgd.txt {gates}",
              "alter vg dc=0",
              f"alter vd dc={vdd / 2:g}",
              ac,
              f"wrdata cdb.txt {drains}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def _threshold(gate, current, target, where):
    # log-linear between the two 5 mV points that straddle the target, as the current is near exponential there
    if current[0] >= target:
        raise SweepError(f"{where}: the current at Vgs = 0 is already above {target:.3g} A")
    for index in range(1, len(gate)):
        if current[index] >= target:
            low, high = current[index - 1], current[index]
            if low > 0:
                fraction = math.log(target / low) / math.log(high / low)
            else:
                fraction = (target - low) / (high - low)
            return gate[index - 1] + fraction * (gate[index] - gate[index - 1])
    raise SweepError(f"{where}: the current never reaches {target:.3g} A")


def _capacitance(columns, name, file, sign):
    imaginary = _column(columns, name, file, part=1)
    return sign * imaginary[0] / (2 * math.pi * FREQUENCY)


def sweep(corner, kit, width=WIDTH):
    """Both devices at every length at one corner, per um of width."""
    with tempfile.TemporaryDirectory(prefix=f"potlock-devices-{corner['name']}-") as folder:
        folder = Path(folder) / "run"
        try:
            spice.run(folder, "devices", netlist(corner, kit, width))
            files = {name: read_columns(folder / f"{name}.txt")
                     for name in ("sweep", "threshold", "cgg_off", "cgg_on", "cgd", "cdb")}
        except (SweepError, spice.SpiceError) as error:
            raise SweepError(f"corner {corner['name']}: {error}") from None

    # drain current grid
    columns = files["sweep"]
    gate = _column(columns, "v(g)", "sweep.txt")
    drain = _column(columns, "v(d)", "sweep.txt")
    points = {(round(vgs, 4), round(vds, 4)): index for index, (vgs, vds) in enumerate(zip(gate, drain))}
    threshold = files["threshold"]
    threshold_gate = _column(threshold, "v(g)", "threshold.txt")

    result = {"name": corner["name"], "process": corner["process"], "vdd": corner["vdd"]}
    for kind in MODELS:
        # PMOS currents come out negative, as its gate and drain are driven below the source
        sign = 1.0 if kind == "n" else -1.0
        devices = {}
        for index, length in enumerate(LENGTHS):
            name = f"{kind}{index}"
            where = f"{corner['name']} {MODELS[kind]} L={length:g}"
            current = _column(columns, f"i(vd{name})", "sweep.txt")
            grid = []
            for vgs in VGS:
                row = []
                for vds in VDS:
                    point = points.get((round(vgs, 4), round(vds, 4)))
                    if point is None:
                        raise SweepError(f"{where}: sweep.txt has no point at Vgs = {vgs:g} V, Vds = {vds:g} V")
                    row.append(sign * current[point] / width)
                grid.append(row)

            linear = [sign * value for value in _column(threshold, f"i(vd{name})", "threshold.txt")]
            entry = {"id": grid,
                     "vth": _threshold(threshold_gate, linear, VTH_CURRENT * width / length, where),
                     "cgg_off": _capacitance(files["cgg_off"], f"i(vg{name})", "cgg_off.txt", sign) / width,
                     "cgg_on": _capacitance(files["cgg_on"], f"i(vg{name})", "cgg_on.txt", sign) / width,
                     # Miller Cgd, the gate's current at a driven drain in saturation
                     "cgd": _capacitance(files["cgd"], f"i(vg{name})", "cgd.txt", -sign) / width,
                     "cdb": _capacitance(files["cdb"], f"i(vd{name})", "cdb.txt", sign) / width}
            for quantity in QUANTITIES[1:]:
                if not (_number(entry[quantity]) and entry[quantity] > 0):
                    raise SweepError(f"{where}: {quantity} came out as {entry[quantity]!r}")
            devices[_key(length)] = entry
        result[kind] = devices
    return result


def _rounded(value):
    if isinstance(value, float):
        return float(f"{value:.{DIGITS}g}")
    if isinstance(value, list):
        return [_rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    return value


def generate(limits=LIMITS):
    spec = corners(limits)
    temperatures = {corner["temp"] for corner in spec}
    if len(temperatures) != 1:
        raise SweepError(f"{limits} puts the corners at several temperatures, and the table holds one")
    kit, _ = kit_files(sorted({corner["section"] for corner in spec}))
    version = ngspice_version()

    # two corners at a time, each thread waiting on its own ngspice
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda corner: sweep(corner, kit), spec))

    about = (f"Generated by python -m potlock.devices from $PDK_ROOT/{KIT} with {version}. "
             "Currents in A and capacitances in F are per um of width, signed so that both devices "
             "conduct positive drain current. The small negative currents at Vds = 0 are gate leakage "
             "leaving through the drain. "
             "Do not edit this file, run the generator again.")
    return {"about": about,
            "kit": f"$PDK_ROOT/{KIT}",
            "temp": temperatures.pop(),
            "width_um": WIDTH,
            "vgs": VGS,
            "vds": VDS,
            "lengths": LENGTHS,
            "corners": _rounded(results)}


def dumps(value, indent=""):
    """JSON with one line per list of numbers, so that every id row is one line."""
    inner = indent + " "
    if isinstance(value, dict):
        items = [f"{inner}{json.dumps(key)}: {dumps(item, inner)}" for key, item in value.items()]
        return "{\n" + ",\n".join(items) + f"\n{indent}}}"
    if isinstance(value, list) and any(isinstance(item, (list, dict)) for item in value):
        return "[\n" + ",\n".join(inner + dumps(item, inner) for item in value) + f"\n{indent}]"
    return json.dumps(value, separators=(",", ":"))


# reader

def load(path=None):
    """The device table, checked against the specification's corners."""
    path = Path(path) if path is not None else TABLE
    try:
        table = json.loads(path.read_text())
    except OSError as error:
        raise DeviceTableError(f"cannot read the device table {path}: {error.strerror or error}") from None
    except ValueError as error:
        raise DeviceTableError(f"{path} is not JSON: {error}") from None
    check(table, path)
    return table


def check(table, path="device table"):
    def fail(message):
        raise DeviceTableError(f"{path}: {message}")

    if not isinstance(table, dict):
        fail("the top level is not an object")
    for grid in ("vgs", "vds", "lengths"):
        values = table.get(grid)
        if not (isinstance(values, list) and len(values) >= 2 and all(_number(value) for value in values)):
            fail(f"{grid} is not a list of numbers")
        if any(high <= low for low, high in zip(values, values[1:])):
            fail(f"{grid} does not increase")
    rows, columns = len(table["vgs"]), len(table["vds"])
    lengths = [_key(length) for length in table["lengths"]]

    listed = table.get("corners")
    if not isinstance(listed, list):
        fail("corners is not a list")
    found = {corner.get("name"): corner for corner in listed if isinstance(corner, dict)}
    for wanted in corners():
        name = wanted["name"]
        corner = found.get(name)
        if corner is None:
            fail(f"corner {name} of the specification is missing, run python -m potlock.devices")
        if corner.get("vdd") != wanted["vdd"]:
            fail(f"corner {name} has vdd {corner.get('vdd')!r}, the specification {wanted['vdd']:g}")
        for kind in MODELS:
            devices = corner.get(kind)
            if not isinstance(devices, dict):
                fail(f"corner {name} has no {kind} devices")
            for length in lengths:
                entry = devices.get(length)
                where = f"{name} {kind} L={length}"
                if not isinstance(entry, dict):
                    fail(f"{where} is missing")
                for quantity in QUANTITIES[1:]:
                    if not _number(entry.get(quantity)):
                        fail(f"{where}: {quantity} is missing or not a number")
                grid = entry.get("id")
                if not (isinstance(grid, list) and len(grid) == rows
                        and all(isinstance(row, list) and len(row) == columns and all(_number(value) for value in row)
                                for row in grid)):
                    fail(f"{where}: id is not {rows} rows of {columns} numbers")


def device(table, corner, kind, length):
    """One entry of the table, at a tabulated length only."""
    found = next((item for item in table["corners"] if item["name"] == corner), None)
    if found is None:
        raise DeviceTableError(f"no corner {corner} in the device table")
    if kind not in MODELS:
        raise DeviceTableError(f"device kind {kind!r} is neither n nor p")
    entry = found[kind].get(_key(length))
    if entry is None:
        raise DeviceTableError(f"no length {length} um in the device table, which holds "
                               f"{', '.join(f'{value:g}' for value in table['lengths'])} um")
    return entry


def _bracket(grid, value):
    index = min(max(bisect.bisect_right(grid, value) - 1, 0), len(grid) - 2)
    return index, (value - grid[index]) / (grid[index + 1] - grid[index])


def current(table, corner, kind, length, vgs, vds):
    """Drain current per um of width, bilinear on the grid, with magnitudes in and out."""
    entry = device(table, corner, kind, length)
    if vgs <= 0:
        return 0.0
    gates, drains = table["vgs"], table["vds"]
    row, across = _bracket(gates, min(max(vgs, gates[0]), gates[-1]))
    column, along = _bracket(drains, min(max(vds, drains[0]), drains[-1]))
    grid = entry["id"]
    low = grid[row][column] * (1 - along) + grid[row][column + 1] * along
    high = grid[row + 1][column] * (1 - along) + grid[row + 1][column + 1] * along
    return low * (1 - across) + high * across


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock.devices",
                                     description="Sweep sg13_lv_nmos and sg13_lv_pmos at every corner "
                                                 "and write the device table.")
    parser.add_argument("output", nargs="?", type=Path, default=TABLE, metavar="OUT",
                        help="table to write (default: devices.json beside this module)")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        table = generate()
        check(table, "the new table")
    except (SweepError, DeviceTableError) as error:
        print(f"potlock.devices: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(dumps(table) + "\n")
    print(f"potlock.devices: wrote {arguments.output} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
