"""Running our own ngspice decks with the kit's models."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "clock_receiver.limits.toml"
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}

# our own limits on printed bench figures, which potlock.benches.held judges, as (figure, least, greatest, unit)
HELD_LIMITS = {
    "band": ("frequency_ghz", 1.6, 2.0, "GHz"),
    "in_peak": ("in_peak_v", None, 1.5, "V"),
    "jitter_floor": ("jitter_floor_ps", None, 0.2, "ps"),
}

# a guard against a hung run, which then fails; run lengths are set in simulated time
TIMEOUT_S = 1800

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILED = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    library, spiceinit = models / "models" / "cornerMOSlv.lib", models / ".spiceinit"
    for path in (library, spiceinit):
        if not path.is_file():
            raise SpiceError(f"the kit file {path} is missing")
    return library, spiceinit


def corners(limits=LIMITS):
    """Corners of the specification by name: process section, supply and temperature."""
    try:
        with open(limits, "rb") as handle:
            entries = tomllib.load(handle).get("corner", [])
    except OSError as error:
        raise SpiceError(f"cannot read the specification {limits}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"specification {limits} is not TOML: {error}") from None
    found = {}
    for entry in entries:
        try:
            found[entry["name"]] = {"section": SECTIONS[entry["process"]], "vdd": float(entry["vdd"]),
                                    "temp": float(entry.get("temp", 27))}
        except (KeyError, TypeError, ValueError):
            raise SpiceError(f"specification {limits} has a corner that cannot be read: {entry!r}") from None
    if not found:
        raise SpiceError(f"specification {limits} has no corners")
    return found


def cpu_seconds():
    """CPU time of this process and of the ngspice runs it has waited for, s."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def save_line(names):
    """Keep only the traced vectors, names after the scale. On one held run this left the trace the same
    byte for byte and took 6 % off its time."""
    return ".save " + " ".join(names[1:])


def header(corner):
    library, _ = kit()
    return "\n".join([f".lib {library} {corner['section']}", f".temp {corner['temp']:g}",
                      ".options num_threads=1"])


def run(folder, name, deck, files=None):
    """Run one deck in an emptied folder, with the given files beside it; the text ngspice printed."""
    folder = Path(folder)
    files = files or {}

    # a fresh folder, so that an output left by an earlier run is never read as this run's
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    _, spiceinit = kit()
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    for file_name, content in files.items():
        (folder / file_name).write_text(content)
    (folder / f"{name}.sp").write_text(deck)

    # the kit's .spiceinit finds the OSDI models through $PDK_ROOT/$PDK, and a shell may carry another kit's PDK
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed or not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran longer than {TIMEOUT_S} s on {folder / name}.sp") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)

    check(output, result.returncode, f"{folder / name}.sp")
    return output


def earlier(folder, name, deck, files=None):
    """The text of an earlier run of the same deck beside the same files in folder, or None.

    The run must have ended without an error line, as run() judges it. Its exit code is not kept,
    so a run that ngspice left without writing its output counts as no run.
    """
    folder = Path(folder)
    wanted = {f"{name}.sp": deck, **(files or {})}
    try:
        if any((folder / file_name).read_text() != content for file_name, content in wanted.items()):
            return None
        output = (folder / f"{name}.out").read_text()
    except (OSError, UnicodeDecodeError):
        return None
    check(output, 0, f"{folder / name}.sp")
    return output


def check(output, returncode, where):
    """Raise on a nonzero exit or on an error line, since ngspice exits 0 after many errors and aborted runs."""
    errors = [line.strip() for line in output.splitlines() if FAILED.search(line)]
    if returncode != 0 or errors:
        tail = "\n".join(errors[:10] or output.splitlines()[-10:])
        raise SpiceError(f"ngspice failed on {where} (exit code {returncode}):\n{tail}")


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise SpiceError(f"{where} is {text!r}, not a number")
    value = float(text)
    if not math.isfinite(value):
        raise SpiceError(f"{where} is {text!r}, not a finite number")
    return value


def measures(output, names, where="ngspice output"):
    """The named measures as numbers; a missing, failed, garbled or repeated one is an error."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S*)", output, re.MULTILINE | re.IGNORECASE)
        if not values:
            failed = re.search(rf"^\s*{re.escape(name)}\b.*fail", output, re.MULTILINE | re.IGNORECASE)
            reason = "failed" if failed else "is missing"
            raise SpiceError(f"{where}: measure {name} {reason}")
        if len(values) > 1:
            raise SpiceError(f"{where}: measure {name} is printed {len(values)} times")
        found[name] = number(values[0], f"{where}: measure {name}")
    return found


def table(path, names):
    """Columns of a wrdata file by name, checked against the header that ngspice wrote."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"ngspice wrote no {path}: {error.strerror}") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"{path} is empty")
    if lines[0] != list(names):
        raise SpiceError(f"the header of {path} is {' '.join(lines[0])!r}, expected {' '.join(names)!r}")

    rows = []
    for index, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise SpiceError(f"line {index} of {path} has {len(words)} values, expected {len(names)}")
        rows.append([number(word, f"line {index} of {path}") for word in words])
    return {name: [row[column] for row in rows] for column, name in enumerate(names)}
