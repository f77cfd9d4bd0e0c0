"""The committed DAC code of each corner, which every bench uses."""

import argparse
import json
import sys
from pathlib import Path

from . import design

CODES = Path(__file__).resolve().parent.parent / "design" / "codes.json"
PREDICTION = "prediction of the sizing view (python -m potlock size); no lock search has run yet"


class CodesError(ValueError):
    pass


def from_prediction(view_data):
    """One entry a corner, copied from the sizing view's prediction."""
    corners = {}
    for name, entry in view_data.get("predicted", {}).items():
        corners[name] = {"code": entry["code"], "vauto": entry["vauto"], "locking_codes": None,
                         "frequency_ghz": entry["frequency_ghz"], "run": PREDICTION}
    if not corners:
        raise CodesError("the sizing view holds no prediction to copy")
    return {"about": ("Committed DAC code and vauto preset of each corner, which every bench uses. Written by "
                      "python -m potlock codes from the sizing view's prediction; a lock search on the extracted "
                      "netlist replaces each entry with the code it chose, its range of locking codes and its run."),
            "corners": corners}


def load(path=CODES):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise CodesError(f"cannot read the committed codes {path}: {error.strerror}") from None
    except ValueError as error:
        raise CodesError(f"committed codes {path} are not JSON: {error}") from None
    corners = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(corners, dict) or not corners:
        raise CodesError(f"{path} has no corners")
    for name, entry in corners.items():
        code = entry.get("code") if isinstance(entry, dict) else None
        if isinstance(code, bool) or not isinstance(code, int) or not 1 <= code <= 63:
            raise CodesError(f"{path}: corner {name} has code {code!r}, not a DAC code from 1 to 63")
        vauto = entry.get("vauto")
        if isinstance(vauto, bool) or not isinstance(vauto, (int, float)) or not 0 < vauto < 1.5:
            raise CodesError(f"{path}: corner {name} has vauto {vauto!r}")
        if not isinstance(entry.get("run"), str) or not entry["run"]:
            raise CodesError(f"{path}: corner {name} does not name the run that chose it")
        if "settled" in entry:
            check_settled(entry["settled"], f"{path}: corner {name}")
    return corners


def check_settled(entry, where):
    if not isinstance(entry, dict):
        raise CodesError(f"{where} has a settled operating point that is not a table")
    vauto, delay = entry.get("vauto"), entry.get("delay_ps")
    if isinstance(vauto, bool) or not isinstance(vauto, (int, float)) or not 0 < vauto < 1.5:
        raise CodesError(f"{where} has settled vauto {vauto!r}")
    if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not 0 < delay < 1000:
        raise CodesError(f"{where} has settled delay {delay!r} ps")
    if not isinstance(entry.get("run"), str) or not entry["run"]:
        raise CodesError(f"{where} does not name the run that settled it")


def settled(path=CODES):
    """The settled operating point of every corner, from the long cold start of potlock.benches.settled."""
    corners = load(path)
    missing = sorted(name for name, entry in corners.items() if "settled" not in entry)
    if missing:
        raise CodesError(f"{path} has no settled operating point for {', '.join(missing)}; "
                         "run python -m potlock.benches.settled")
    return {name: entry["settled"] for name, entry in corners.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock codes",
                                     description="Write the committed codes from the sizing view's prediction. "
                                                 "The lock search is python -m potlock search.")
    parser.add_argument("--view", default=str(design.VIEW))
    parser.add_argument("--output", default=str(CODES))
    arguments = parser.parse_args(argv)
    try:
        data = from_prediction(design.read(arguments.view))
    except (design.DesignError, CodesError) as error:
        print(f"potlock codes: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(json.dumps(data, indent=2) + "\n")
    return 0
