"""Running our own ngspice decks with the kit's models."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "clock_receiver.limits.toml"
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}

# a guard against a hung run, which then fails; run lengths are set in simulated time
TIMEOUT_S = 1800

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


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


def header(corner):
    library, _ = kit()
    return "\n".join([f".lib {library} {corner['section']}", f".temp {corner['temp']:g}",
                      ".options num_threads=1"])


def run(folder, name, deck):
    """Write and run one deck in its own folder; the text ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _, spiceinit = kit()
    shutil.copyfile(spiceinit, folder / ".spiceinit")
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

    # ngspice exits 0 after many errors, so we also look for its error lines
    errors = [line for line in output.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        tail = "\n".join(errors[:10] or output.splitlines()[-10:])
        raise SpiceError(f"ngspice failed on {folder / name}.sp (exit code {result.returncode}):\n{tail}")
    return output


def measures(output, names, where="ngspice output"):
    """The named measures as numbers; a missing or failed one is an error."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})(?=\s|$)", output, re.MULTILINE | re.IGNORECASE)
        if not match:
            failed = re.search(rf"^\s*{re.escape(name)}\b.*fail", output, re.MULTILINE | re.IGNORECASE)
            reason = "failed" if failed else "is missing"
            raise SpiceError(f"{where}: measure {name} {reason}")
        found[name] = float(match.group(1))
    return found
