"""Reading the sizing view."""

import json
import math
from pathlib import Path

VIEW = Path(__file__).resolve().parent.parent / "design" / "clock_receiver.json"

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# devices of each cell, with the model each must be
DEVICES = {
    "inverter": {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"},
    "precharge": {"switch": "sg13_lv_pmos", "source": "sg13_lv_pmos"},
    "front_end": {"reset": "sg13_lv_nmos"},
    "dac_unit": {"switch": "sg13_lv_nmos", "source": "sg13_lv_nmos"},
    "bias": {"load": "sg13_lv_pmos", "ndiode": "sg13_lv_nmos", "nmirror": "sg13_lv_nmos", "pdiode": "sg13_lv_pmos"},
    "charge_pump": {"psource": "sg13_lv_pmos", "pswitch": "sg13_lv_pmos", "nswitch": "sg13_lv_nmos",
                    "nsource": "sg13_lv_nmos"},
    "vauto_cap": {"cap": "sg13_lv_nmos"},
}

# smallest drawn width and length, um
MIN_WIDTH = 0.15
MIN_LENGTH = 0.13
DAC_BRANCHES = 6
WEIGHTS = (1, 1, 2, 4, 8, 16)
UNITS_PER_ROW = 8

# the kit's drawing grid
GRID_NM = 5

# widest finger of the vauto capacitor in nm, which keeps a 30 um capacitor near square
WIDEST_FINGER = 10000


class DesignError(ValueError):
    pass


def fingers(width):
    """Equal fingers on the drawing grid, as few as keep each within WIDEST_FINGER; the netlister and
    the tiler both split the vauto capacitor this way, so that LVS compares finger to finger."""
    if width <= 0 or width % GRID_NM:
        raise ValueError(f"width {width} nm is not a positive multiple of the {GRID_NM} nm grid")
    count = -(-width // WIDEST_FINGER)
    while width % (count * GRID_NM):
        count += 1
    return [width // count] * count


class Device:
    def __init__(self, model, w, l):
        self.model, self.w, self.l = model, w, l

    @property
    def kind(self):
        return MODELS[self.model]

    @property
    def w_nm(self):
        return round(self.w * 1000)

    @property
    def l_nm(self):
        return round(self.l * 1000)


def _number(value, where, least):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where} is {value!r}, not a number")
    if value < least:
        raise DesignError(f"{where} is {value}, below the least allowed {least}")
    return float(value)


def _device(entry, model, where):
    if not isinstance(entry, dict):
        raise DesignError(f"{where} is not a device entry")
    unknown = set(entry) - {"model", "w", "l"}
    if unknown:
        raise DesignError(f"{where} has unknown keys {sorted(unknown)}")
    if entry.get("model") != model:
        raise DesignError(f"{where}.model is {entry.get('model')!r}, expected {model}")
    w = _number(entry.get("w"), f"{where}.w", MIN_WIDTH)
    l = _number(entry.get("l"), f"{where}.l", MIN_LENGTH)
    for value, name in ((w, "w"), (l, "l")):
        nm = value * 1000
        if abs(nm - round(nm)) > 1e-6 or round(nm) % GRID_NM:
            raise DesignError(f"{where}.{name} = {value} is off the {GRID_NM} nm drawing grid")
    return Device(model, w, l)


def _predictions(entries, source):
    """Predicted code and locked vauto per corner, where the sizing wrote them."""
    if not isinstance(entries, dict):
        raise DesignError(f"{source}: 'predicted' is not a table of corners")
    found = {}
    for corner, entry in entries.items():
        if not isinstance(entry, dict):
            raise DesignError(f"{source}: predicted.{corner} is not a table")
        code = entry.get("code")
        if isinstance(code, bool) or not isinstance(code, int) or not 1 <= code < 2 ** DAC_BRANCHES:
            raise DesignError(f"{source}: predicted.{corner}.code is {code!r}, not a DAC code from 1 to 63")
        vauto = _number(entry.get("vauto"), f"{source}: predicted.{corner}.vauto", 0.0)
        found[corner] = {"code": code, "vauto": vauto}
    return found


class Design:
    def __init__(self, data, source="sizing view"):
        if not isinstance(data, dict) or not isinstance(data.get("cells"), dict):
            raise DesignError(f"{source}: no 'cells' table")
        if data.get("kit") != "ihp-sg13g2":
            raise DesignError(f"{source}: kit is {data.get('kit')!r}, expected ihp-sg13g2")
        self.vdd = _number(data.get("vdd"), f"{source}: vdd", 0.1)
        cells = data["cells"]
        missing = set(DEVICES) - set(cells)
        if missing:
            raise DesignError(f"{source}: cells {sorted(missing)} are missing")
        self.devices = {}
        for cell, wanted in DEVICES.items():
            entry = cells[cell]
            if not isinstance(entry, dict):
                raise DesignError(f"{source}: {cell} is not a table")
            for name, model in wanted.items():
                if name not in entry:
                    raise DesignError(f"{source}: {cell}.{name} is missing")
                self.devices[cell, name] = _device(entry[name], model, f"{source}: {cell}.{name}")

        stack = cells.get("reset_stack")
        if not isinstance(stack, dict):
            raise DesignError(f"{source}: reset_stack is not a table")
        weights = stack.get("weights")
        if not isinstance(weights, list) or len(weights) != DAC_BRANCHES:
            raise DesignError(f"{source}: reset_stack.weights must list {DAC_BRANCHES} branch weights")
        for index, weight in enumerate(weights):
            if isinstance(weight, bool) or not isinstance(weight, int) or weight < 1:
                raise DesignError(f"{source}: reset_stack.weights[{index}] is {weight!r}, not a positive whole number")
        self.weights = list(weights)
        per_row = stack.get("units_per_row")
        if isinstance(per_row, bool) or not isinstance(per_row, int) or per_row < 1:
            raise DesignError(f"{source}: reset_stack.units_per_row is {per_row!r}, not a positive whole number")
        self.units_per_row = per_row
        self.predicted = _predictions(data.get("predicted", {}), source)

    def device(self, cell, name):
        return self.devices[cell, name]


def read(path=VIEW):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise DesignError(f"cannot read sizing view {path}: {error.strerror}") from None
    except ValueError as error:
        raise DesignError(f"sizing view {path} is not JSON: {error}") from None


def load(path=VIEW):
    return Design(read(path), str(Path(path)))
