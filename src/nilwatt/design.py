# ============================================================================
# design.py    design point and sign-off tables read from TOML
# ============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from nilwatt import NilwattError
from nilwatt.kit import Corner, KitError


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
    table = load_toml(path, follow=False)
    if not table:
        raise TableError(f"{path} holds no design values")
    return table


# ----------------------------------------------------------------------------
# Sign-off benches and corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class BenchEntry:
    name:     str
    deck:     str
    post:     str   = ""
    may_fail: tuple = ()
    minutes:  float = 30.0


def benches(config: dict, shown: str) -> dict:
    found = {}
    for entry in _entries(config, "bench", shown):
        name = entry.get("name")
        if not isinstance(name, str) or not name or name in found:
            raise TableError(f"{shown}: each [[bench]] needs a name of its own")
        if "deck" not in entry:
            raise TableError(f"{shown}: bench {name} has no deck; nilwatt runs decks only")
        minutes = entry.get("minutes", 30.0)
        if not _is_number(minutes) or minutes <= 0:
            raise TableError(f"{shown}: bench {name} has minutes = {minutes!r}")
        found[name] = BenchEntry(name, str(entry["deck"]), str(entry.get("post", "")),
                                 tuple(str(one).lower() for one in entry.get("may_fail", [])), float(minutes))
    return found


def corners(config: dict, shown: str) -> dict:
    found = {}
    for entry in _entries(config, "corner", shown):
        name = entry.get("name")
        if not isinstance(name, str) or not name or name in found:
            raise TableError(f"{shown}: each [[corner]] needs a name of its own")
        for key in ("vdd", "temp"):
            if not _is_number(entry.get(key)):
                raise TableError(f"{shown}: corner {name} needs {key} as a number")
        params = entry.get("params", {})
        if not isinstance(params, dict) or not all(_is_number(value) or isinstance(value, str) for value in params.values()):
            raise TableError(f"{shown}: corner {name} has params that are not a table of numbers")
        try:
            found[name] = Corner(name, str(entry.get("process", "")), float(entry["vdd"]), float(entry["temp"]),
                                 str(entry.get("res", "typ")), str(entry.get("cap", "typ")), tuple(params.items()))
        except KitError as error:
            raise TableError(f"{shown}: {error}") from None
    return found


def _entries(config, key, shown):
    entries = config.get(key, [])
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise TableError(f"{shown} has no [[{key}]] entries")
    return entries


def _shown(path):
    try:
        return path.resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return str(path)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
