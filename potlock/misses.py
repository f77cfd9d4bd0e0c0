"""Committed list of accepted misses of the project's own comparisons."""

import tomllib
from pathlib import Path

LIST = Path(__file__).resolve().parent.parent / "design" / "accepted_misses.toml"


class MissListError(ValueError):
    pass


def load(path=LIST):
    """The accepted misses as a set of (check, corner, item)."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise MissListError(f"cannot read the list of accepted misses {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MissListError(f"{path} is not TOML: {error}") from None
    entries = data.get("miss", [])
    if not isinstance(entries, list):
        raise MissListError(f"{path}: 'miss' must be a list of tables")
    accepted = set()
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict):
            raise MissListError(f"{path}: miss {index} is not a table")
        for key in ("check", "corner", "item", "reason"):
            if not isinstance(entry.get(key), str) or not entry[key].strip():
                raise MissListError(f"{path}: miss {index} has no {key}")
        unknown = set(entry) - {"check", "corner", "item", "reason", "figure"}
        if unknown:
            raise MissListError(f"{path}: miss {index} has unknown keys {sorted(unknown)}")
        accepted.add((entry["check"], entry["corner"], entry["item"]))
    return accepted


def judge(found, accepted):
    """Misses that are not on the list, and listed misses that did not happen."""
    found = set(found)
    return sorted(found - accepted), sorted(accepted - found)


def lines(prefix, unlisted, stale):
    """What a comparison prints for misses off the list and listed misses that did not happen."""
    return ([f"{prefix}: miss {'/'.join(entry)} is not on the list of accepted misses" for entry in unlisted]
            + [f"{prefix}: listed miss {'/'.join(entry)} did not happen; take it off the list" for entry in stale])
