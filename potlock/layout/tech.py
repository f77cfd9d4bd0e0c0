"""Layers and rule values of the kit, read at run time."""

import json
import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"kit {KIT} not found under {root}")
    return path


def _tech_dir():
    return kit_root() / "libs.tech" / "klayout" / "tech"


@lru_cache(maxsize=None)
def layer_table(path=None):
    """Name to (layer, datatype), from the kit's KLayout layer properties."""
    path = Path(path) if path else _tech_dir() / "sg13g2.lyp"
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read layer table {path}: {error}") from None
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]+)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)(@\d+)?</source>", block)
        if name and source:
            table[name.group(1).strip()] = (int(source.group(1)), int(source.group(2)))
    if not table:
        raise KitError(f"no layers found in {path}")
    return table


def layer(name, path=None):
    """GDS layer and datatype of a layer such as 'Metal1.pin'."""
    table = layer_table(path)
    if name not in table:
        raise KitError(f"layer {name} is not in the kit's layer table")
    return table[name]


@lru_cache(maxsize=None)
def _rule_table(path=None):
    path = Path(path) if path else _tech_dir() / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"cannot read rule table {path}: {error}") from None
    return rules


def rule(name, path=None):
    """A rule value in nanometres, named as the layout rules name it ('Cnt.b')."""
    key = name.replace(".", "_")
    rules = _rule_table(path)
    if key not in rules:
        raise KitError(f"rule {name} is not in the kit's rule table")
    value = rules[key]
    if not isinstance(value, (int, float)) or value < 0:
        raise KitError(f"rule {name} has no usable value: {value!r}")
    return round(value * 1000)


def area_rule(name, path=None):
    """An area rule in square nanometres ('M1.d')."""
    key = name.replace(".", "_")
    rules = _rule_table(path)
    if key not in rules:
        raise KitError(f"rule {name} is not in the kit's rule table")
    return round(rules[key] * 1e6)
