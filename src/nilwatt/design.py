# ============================================================================
# design.py    design point and cell tables read from TOML
# ============================================================================

import math
import tomllib
from pathlib import Path

from nilwatt import NilwattError


class TableError(NilwattError):
    pass


# ----------------------------------------------------------------------------
# TOML with includes
# ----------------------------------------------------------------------------

def load_toml(path, root=".", follow=True) -> dict:
    """The table of a TOML file, with the files that its include names added in."""
    return _load(Path(path), Path(root), follow, ())


def _load(path, root, follow, parents):
    shown = _shown(path)
    if path.resolve() in parents:
        raise TableError(f"{shown} includes itself")
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except FileNotFoundError:
        raise TableError(f"{shown} is missing") from None
    except OSError as error:
        raise TableError(f"cannot read {shown}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{shown} is not valid TOML: {error}") from None
    except UnicodeDecodeError:
        raise TableError(f"{shown} is not UTF-8 text") from None
    if not follow or "include" not in table:
        return table

    included = table.pop("include")
    names = [included] if isinstance(included, str) else included
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise TableError(f"{shown}: include takes a path or a list of paths")
    for name in names:
        other = _load(root / name, root, follow, (*parents, path.resolve()))
        table = _merge(table, other, shown, name)
    return table


def _merge(mine, theirs, shown, name, where=""):
    merged = dict(mine)
    for key, value in theirs.items():
        place = f"{where}{key}"
        if key not in merged:
            merged[key] = value
        elif isinstance(merged[key], list) and isinstance(value, list):
            merged[key] = merged[key] + value
        elif isinstance(merged[key], dict) and isinstance(value, dict):
            merged[key] = _merge(merged[key], value, shown, name, f"{place}.")
        else:
            raise TableError(f"{shown} and its include {name} both set {place}")
    return merged


# ----------------------------------------------------------------------------
# Design point
# ----------------------------------------------------------------------------

def load_design(path) -> dict:
    """The design point, whose every value is a finite positive TOML number."""
    table = load_toml(path, follow=False)
    if not table:
        raise TableError(f"{_shown(Path(path))} holds no design values")
    _check_numbers(table, _shown(Path(path)))
    return table


def _check_numbers(table, shown, where=""):
    for key, value in table.items():
        place = f"{where}{key}"
        if isinstance(value, dict):
            _check_numbers(value, shown, f"{place}.")
        elif isinstance(value, str):
            raise TableError(f"{shown}: {place} = {value!r} is not a number; write it without quotes")
        elif isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TableError(f"{shown}: {place} = {value!r} is not a number")
        elif not math.isfinite(value) or value <= 0:
            raise TableError(f"{shown}: {place} = {value!r} is not a finite positive number")


# ----------------------------------------------------------------------------
# Cell tables
# ----------------------------------------------------------------------------

CELLS = Path("design/cells")
DEVICE_FIELDS = ("name", "kind", "size", "drain", "gate", "source", "bulk", "section")
KINDS = ("nfet", "pfet")


def load_cell(path) -> dict:
    """A cell's ports, devices and matched groups, each device a dict of DEVICE_FIELDS."""
    path = Path(path)
    shown = _shown(path)
    table = load_toml(path, follow=False)
    ports, rows, matched = table.get("ports"), table.get("devices"), table.get("matched", {})
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) for port in ports):
        raise TableError(f"{shown}: ports must be a list of names")
    if not isinstance(rows, list) or not rows:
        raise TableError(f"{shown} lists no devices")

    devices = []
    for number, row in enumerate(rows, start=1):
        if not isinstance(row, list) or len(row) != len(DEVICE_FIELDS) or not all(isinstance(word, str) for word in row):
            raise TableError(f"{shown}: device {number} is not {len(DEVICE_FIELDS)} names "
                             f"({', '.join(DEVICE_FIELDS)})")
        device = dict(zip(DEVICE_FIELDS, row))
        if device["kind"] not in KINDS:
            raise TableError(f"{shown}: device {device['name']} is a {device['kind']}, not one of {', '.join(KINDS)}")
        devices.append(device)
    names = [device["name"] for device in devices]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise TableError(f"{shown} names {', '.join(twice)} twice")

    if not isinstance(matched, dict):
        raise TableError(f"{shown}: [matched] is not a table")
    for group, members in matched.items():
        if not isinstance(members, list) or len(members) < 2 or not all(member in names for member in members):
            raise TableError(f"{shown}: matched group {group} must name two or more of its devices")
    return {"ports": list(ports), "devices": devices, "matched": {group: list(members)
                                                                   for group, members in matched.items()}}


def _shown(path):
    try:
        return path.resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return str(path)
