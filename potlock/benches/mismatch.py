"""The delay's sensitivity to each device's mismatch, by one-at-a-time shifts on the extracted macro."""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import codes, design, spice
from . import counters, delay, lock, settled, warm

ROOT = Path(__file__).resolve().parent.parent.parent
FOLDER = ROOT / "build" / "mismatch"
OUTPUT = ROOT / "design" / "mismatch.json"
COMMAND = "python -m potlock.benches.mismatch"
CORNER = "tt"

# Each parameter is shifted by two of its sigmas, far enough above the 0.1 ps to 0.2 ps that the
# settling leaves in a run, and near enough that the delay still moves in proportion. Width and
# length are shifted only on devices that carry current at the corner's code.
SHIFT_SIGMAS = 2.0
PARAMETERS = ("delvto", "factuo", "w", "l")
GEOMETRY = ("w", "l")

DEVICE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$", re.IGNORECASE | re.MULTILINE)
MISMATCH = re.compile(r"^\s*\.param\s+sg13g2_lv_([np]mos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)", re.MULTILINE)
MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    w: float
    l: float

    @property
    def kind(self):
        return self.model[-4:].lower()

    @property
    def channel(self):
        return {self.drain, self.source}

    def path(self, parameter):
        """The kit's inner PSP instance, as ngspice names it inside Xdut."""
        return f"@n.xdut.{self.name.lower()}.n{self.model.lower()}[{parameter}]"


# the netlist and the kit

def scaled(text, where):
    """A SPICE number with an optional scale suffix, as Magic writes sizes."""
    factor = SUFFIXES.get(text[-1:].lower())
    return spice.number(text[:-1] if factor else text, where) * (factor or 1.0)


def read_devices(netlist_path):
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read the netlist {netlist_path}: {error.strerror}") from None
    found = []
    for match in DEVICE.finditer(text):
        name, drain, gate, source, _, model, rest = match.groups()
        sizes = dict(re.findall(r"\b([wl])=(\S+)", rest))
        if set(sizes) != {"w", "l"}:
            raise StudyError(f"device {name} of {netlist_path} has no w and l")
        found.append(Device(name, model, drain, gate, source, scaled(sizes["w"], f"{name} w"),
                            scaled(sizes["l"], f"{name} l")))
    if not found:
        raise StudyError(f"{netlist_path} holds no sg13_lv_nmos or sg13_lv_pmos device")
    return found


def kit_mismatch(path=None):
    """The kit's one-sigma mismatch constants by device kind: delvto (V um), factuo (um), dw and dl (m)."""
    if path is None:
        library, _ = spice.kit()
        path = library.parent / MISMATCH_FILE
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read the kit's mismatch parameters {path}: {error.strerror}") from None
    table = {"nmos": {}, "pmos": {}}
    for kind, name, value in MISMATCH.findall(text):
        table[kind][name] = spice.number(value, f"{path}: {kind} {name}")
    for kind, entries in table.items():
        if set(entries) != {"delvto", "factuo", "dw", "dl"}:
            raise StudyError(f"{path} lacks some of the {kind} mismatch constants")
    return table


def sigma(device, parameter, table):
    """One sigma of the parameter as the kit draws it: the first two over the root of the gate area."""
    constants = table[device.kind]
    root_area = math.sqrt(device.w * device.l * 1e12)
    if parameter == "delvto":
        return constants["delvto"] / root_area
    if parameter == "factuo":
        return constants["factuo"] / root_area
    if parameter == "w":
        return constants["dw"]
    if parameter == "l":
        return constants["dl"]
    raise StudyError(f"no mismatch parameter {parameter}")


def nominal_value(device, parameter):
    return {"delvto": 0.0, "factuo": 1.0, "w": device.w, "l": device.l}[parameter]


# what each device is

def roles(devices):
    """A name for each device by what its nets make it, in the receiver's own terms."""
    bits = {}
    for device in devices:
        if device.gate.startswith("code"):
            for net in device.channel - {"tail"}:
                bits[net] = device.gate
    named = {}
    for device in devices:
        n = device.kind == "nmos"
        gate, channel = device.gate, device.channel
        if gate == "in":
            role = f"INV1 {'NMOS' if n else 'PMOS'}"
        elif gate == "n1":
            role = f"INV2 {'NMOS' if n else 'PMOS'}"
        elif gate == "reset" and "in" in channel:
            role = "reset NMOS"
        elif gate == "reset" and "out_b" in channel:
            role = f"INV3 {'NMOS' if n else 'PMOS'}"
        elif gate == "reset":
            role = "precharge switch"
        elif gate == "vauto" and "in" in channel:
            role = "precharge source"
        elif gate == "vauto":
            role = "vauto capacitor"
        elif gate == "out_b" and "out" in channel:
            role = f"INV4 {'NMOS' if n else 'PMOS'}"
        elif gate == "out_b":
            role = f"pump {'NMOS' if n else 'PMOS'} switch"
        elif gate.startswith("code"):
            role = f"DAC switch, {gate}"
        elif gate == "nbias" and "vauto" in channel:
            role = "pump NMOS source"
        elif gate == "nbias" and "nbias" in channel:
            role = "DAC reference diode"
        elif gate == "nbias" and "pbias" in channel:
            role = "pump bias NMOS"
        elif gate == "nbias":
            bit = next((bits[net] for net in channel if net in bits), None)
            role = f"DAC unit source, {bit}" if bit else "DAC unit source, no switch"
        elif gate == "pbias" and "vauto" in channel:
            role = "pump PMOS source"
        elif gate == "pbias":
            role = "pump bias PMOS diode"
        elif gate == "vss" and device.kind == "pmos":
            role = "bias reference PMOS"
        elif gate == "vss":
            role = "dummy"
        else:
            role = f"{device.kind.upper()} on {gate}"
        named[device.name] = role
    return named


def conducts(role, code):
    """Whether a device carries current at the code: not a dummy, nor a DAC device of a bit that is off."""
    if role == "dummy":
        return False
    bit = re.fullmatch(r"DAC (?:switch|unit source), code(\d)", role)
    return bit is None or bool(code >> int(bit.group(1)) & 1)


def shifts(devices, named, code, parameters=PARAMETERS):
    """(device, parameter) of every run: threshold and mobility everywhere, geometry where current flows."""
    return [(device, parameter) for device in devices for parameter in parameters
            if parameter not in GEOMETRY or conducts(named[device.name], code)]


# runs

def shifted_header(base, device, parameter, value):
    """Our nominal header with one instance parameter changed before any analysis."""
    return "\n".join([base, f"* {device.name} {parameter} shifted, written by {COMMAND}", ".control",
                      f"alter {device.path(parameter)}={value:.9g}", ".endc", ""])


def job(name, header_text, netlist, folder):
    """One run's delay with what is still to settle added, s, and its sample."""
    folder = Path(folder).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text)
    sample = delay.run(lock.at_corner(CORNER, folder, netlist, header), 0.0, report=lambda line: None)
    return sample.delay_s + sample.delay_left_s, sample


def ranked(rows):
    """The rows with each one's share of the summed variance, largest first, and that sum, ps squared."""
    variance = sum(row["ps_per_sigma"] ** 2 for row in rows)
    if not variance > 0:
        raise StudyError("no shift moved the delay, so no share can be given")
    shared = [{**row, "share": round(row["ps_per_sigma"] ** 2 / variance, 5)} for row in rows]
    return sorted(shared, key=lambda row: -row["share"]), variance


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="One-at-a-time mismatch shifts of every device "
                                     "of the extracted macro at tt; writes design/mismatch.json.")
    parser.add_argument("--netlist", default="build/extracted/clock_receiver.spice")
    parser.add_argument("--parameters", nargs="+", default=list(PARAMETERS), choices=PARAMETERS)
    parser.add_argument("--devices", nargs="+", help="device names (default: every device)")
    parser.add_argument("--shift", type=float, default=SHIFT_SIGMAS, help="the shift in sigmas, to check linearity")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args(argv)
    try:
        if arguments.shift == 0:
            raise StudyError("a shift of 0 sigmas moves nothing")
        commit = settled.revision()
        corner = spice.corners()[CORNER]
        base = spice.header(corner) + "\n.option seed=1"
        table = kit_mismatch()
        devices = read_devices(arguments.netlist)
        if arguments.devices:
            devices = [device for device in devices if device.name in set(arguments.devices)]
        named = roles(devices)
        code, _ = lock.setting(CORNER)

        work = [("nominal", base, None, None, None)]
        for device, parameter in shifts(devices, named, code, arguments.parameters):
            step = arguments.shift * sigma(device, parameter, table)
            value = nominal_value(device, parameter) + step
            work.append((f"{device.name}_{parameter}", shifted_header(base, device, parameter, value), device,
                         parameter, step))

        def one(entry):
            name, text, *_ = entry
            try:
                return name, job(name, text, arguments.netlist, arguments.folder)
            except (delay.DelayError, warm.WarmError, counters.MeasureError, spice.SpiceError) as error:
                return name, error

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = dict(pool.map(one, work))
    except (StudyError, settled.SettledError, lock.BenchError, spice.SpiceError, codes.CodesError,
            design.DesignError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1

    if isinstance(results["nominal"], Exception):
        print(f"{COMMAND}: the nominal run failed: {results['nominal']}", file=sys.stderr)
        return 1
    nominal_s, nominal_sample = results["nominal"]
    rows, failed = [], []
    for name, _, device, parameter, step in work[1:]:
        found = results[name]
        if isinstance(found, Exception):
            failed.append(f"{name}: {found}")
            continue
        shifted_s, sample = found
        per_sigma_ps = (shifted_s - nominal_s) * 1e12 / arguments.shift
        rows.append({"device": device.name, "role": named[device.name], "model": device.model,
                     "w_um": round(device.w * 1e6, 4), "l_um": round(device.l * 1e6, 4), "parameter": parameter,
                     "sigma": float(f"{step / arguments.shift:.4g}"), "delay_ps": round(shifted_s * 1e12, 3),
                     "trip_mv": round(sample.trip_v * 1e3, 2), "ps_per_sigma": round(per_sigma_ps, 4)})
    try:
        rows, variance = ranked(rows)
    except StudyError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    record = {"about": (f"Written by {COMMAND} at commit {commit} on the extracted netlist at tt. Each row shifts "
                        f"one parameter of one device by {arguments.shift:g} of the kit's sigmas with ngspice's alter "
                        "and runs the delay bench from its own balance; the delay is the window's mean plus what "
                        "is still to settle, and ps_per_sigma is its change over the shift in sigmas."),
              "code": code,
              "nominal_delay_ps": round(nominal_s * 1e12, 3),
              "nominal_trip_mv": round(nominal_sample.trip_v * 1e3, 2),
              "rss_sigma_ps": round(math.sqrt(variance), 3),
              "failed": failed,
              "rows": rows}
    Path(arguments.output).write_text(json.dumps(record, indent=1) + "\n")
    print(f"nominal {nominal_s * 1e12:.2f} ps, root-sum-square {math.sqrt(variance):.2f} ps over {len(rows)} shifts")
    for row in rows[:12]:
        print(f"{row['device']:5s} {row['role']:28s} {row['parameter']:7s} {row['ps_per_sigma']:+8.3f} ps/sigma "
              f"{100 * row['share']:6.2f} %")
    for line in failed:
        print(f"failed: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
