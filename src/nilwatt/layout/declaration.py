# ============================================================================
# declaration.py    matched groups and part gates written beside each GDS
# ============================================================================

import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
from laygo2.object.database import Design

from ..files import read_text, write_atomic
from .gds import design_shapes
from .technology import LayoutError

# Key of design.params under which a generator declares what to check
DECLARATION = "ring_and_dummy"
TRANSISTORS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
TERMINALS = ("d", "g", "s", "b")

# The file beside build/gds/CELL.gds, and the command named by its first key
SUFFIX = ".groups.json"
WRITER = "nilwatt layout"
KEYS = ("written_by", "cell", "supply", "bulk_driven", "arrays", "parts")


class LayoutCheckError(LayoutError):
    """A cell that the ring and dummy check flags or cannot check."""


@dataclass(frozen=True)
class Part:
    nets:   dict
    gates:  tuple


@dataclass(frozen=True)
class Declaration:
    cell:         str
    supply:       str
    bulk_driven:  list
    arrays:       list
    parts:        dict


def declaration_path(gds):
    """The declaration file of a GDS, build/gds/CELL.groups.json for build/gds/CELL.gds."""
    gds = Path(gds)
    return gds.with_name(gds.stem + SUFFIX)


# ----------------------------------------------------------------------------
# Validation
# ----------------------------------------------------------------------------

def _names(value, what):
    if not isinstance(value, (list, tuple)) or not all(isinstance(name, str) and name for name in value):
        raise LayoutCheckError(f"{what} must be a list of device names, not {value!r}")
    if len(set(value)) != len(value):
        raise LayoutCheckError(f"{what} names a device twice")
    return list(value)


def array_rows(value):
    """A matched array as a list of rows; a plain list of names is one row."""
    if isinstance(value, (list, tuple)) and value and all(isinstance(row, (list, tuple)) for row in value):
        rows = [_names(row, "a row of a matched array") for row in value]
    else:
        rows = [_names(value, "a matched array")]
    names = [name for row in rows for name in row]
    if len(set(names)) != len(names):
        raise LayoutCheckError("a matched array names a device twice")
    if any(not row for row in rows) or len(names) < 2:
        raise LayoutCheckError("a matched array needs at least two parts, and a part in every row")
    return rows


def _box(value, name):
    if (not isinstance(value, (list, tuple)) or len(value) != 4
            or not all(isinstance(number, int) and not isinstance(number, bool) for number in value)):
        raise LayoutCheckError(f"a gate of {name} must be four whole nm, x0 y0 x1 y1, not {value!r}")
    x0, y0, x1, y1 = value
    if x1 <= x0 or y1 <= y0:
        raise LayoutCheckError(f"a gate of {name} has no area: {value!r}")
    return tuple(value)


def _part(name, value):
    if not isinstance(value, dict) or set(value) != {*TERMINALS, "gates"}:
        raise LayoutCheckError(f"part {name} must hold d, g, s, b and gates, not {value!r}")
    if any(not isinstance(value[key], str) or not value[key] for key in TERMINALS):
        raise LayoutCheckError(f"part {name} does not name the nets of its four terminals")
    gates = value["gates"]
    if not isinstance(gates, (list, tuple)) or not gates:
        raise LayoutCheckError(f"part {name} declares no gate")
    boxes = tuple(_box(box, name) for box in gates)
    if len(set(boxes)) != len(boxes):
        raise LayoutCheckError(f"part {name} declares one gate twice")
    return Part({key: value[key] for key in TERMINALS}, boxes)


def validated(values):
    """A Declaration from the plain values of a file or a generator, or LayoutCheckError."""
    if not isinstance(values, dict) or set(values) != set(KEYS) or next(iter(values)) != KEYS[0]:
        found = ", ".join(values) if isinstance(values, dict) else type(values).__name__
        raise LayoutCheckError(f"the declaration must hold {', '.join(KEYS)}, {KEYS[0]} first, not {found}")
    if values["written_by"] != WRITER:
        raise LayoutCheckError(f"the declaration was written by {values['written_by']!r}, not {WRITER}")
    cell, supply = values["cell"], values["supply"]
    if not isinstance(cell, str) or not cell:
        raise LayoutCheckError(f"the cell must be a cell name, not {cell!r}")
    if not isinstance(supply, str) or not supply:
        raise LayoutCheckError(f"the supply must be a net name, not {supply!r}")
    bulk_driven = _names(values["bulk_driven"], "bulk_driven")
    arrays = values["arrays"]
    if not isinstance(arrays, (list, tuple)):
        raise LayoutCheckError(f"arrays must be a list of device lists, not {arrays!r}")
    arrays = [array_rows(array) for array in arrays]
    if not isinstance(values["parts"], dict):
        raise LayoutCheckError(f"parts must map part names to their nets and gates, not {values['parts']!r}")
    parts = {name: _part(name, value) for name, value in values["parts"].items()}

    owners = {}
    for name, part in parts.items():
        for box in part.gates:
            if box in owners:
                raise LayoutCheckError(f"parts {owners[box]} and {name} declare the same gate {list(box)}")
            owners[box] = name
    for name in bulk_driven:
        if name not in parts:
            raise LayoutCheckError(f"bulk-driven device {name} is not drawn in the cell")
    for name in [name for array in arrays for row in array for name in row]:
        if name not in parts:
            raise LayoutCheckError(f"matched part {name} is not drawn in the cell")
    return Declaration(cell, supply, bulk_driven, arrays, parts)


# ----------------------------------------------------------------------------
# From the generated cell
# ----------------------------------------------------------------------------

def _active_gates(shapes, nets):
    """Boxes of each transistor's active gates, poly of its gate net over diffusion."""
    diffusion = kdb.Region()
    poly = {}
    for layer, corners, net, where in shapes:
        (x0, y0), (x1, y1) = corners.astype(int).tolist()
        owner = where.split("/")[0]
        if layer[0] == "diff":
            diffusion.insert(kdb.Box(x0, y0, x1, y1))
        elif layer[0] == "poly" and owner in nets and net == nets[owner]["g"]:
            poly.setdefault(owner, kdb.Region()).insert(kdb.Box(x0, y0, x1, y1))
    gates = {}
    for name, region in poly.items():
        found = [piece.bbox() for piece in (region & diffusion).merged().each()]
        gates[name] = sorted((box.left, box.bottom, box.right, box.top) for box in found)

        # Dummies tied to the gate's own net, as where the gate is also the
        # bulk, are the outermost gates of the row on each side.
        ends = nets[name].get("dummies", 0)
        if ends and nets[name].get("dummy") == nets[name]["g"]:
            gates[name] = gates[name][ends:-ends]
    return gates


def from_design(design, cell):
    """The declaration of a generated cell, as the layout step writes it beside its GDS."""
    if not isinstance(design, Design):
        raise LayoutCheckError(f"expected a generated cell, not {type(design).__name__}")
    params = getattr(design, "params", None)
    declared = params.get(DECLARATION) if isinstance(params, dict) else None
    if declared is None:
        raise LayoutCheckError(f"cell {cell} declares no bulk-driven devices or matched arrays "
                               f"(design.params['{DECLARATION}'])")
    if not isinstance(declared, dict) or set(declared) != {"supply", "bulk_driven", "arrays"}:
        raise LayoutCheckError(f"the ring and dummy declaration must hold supply, bulk_driven and "
                               f"arrays, not {declared!r}")

    # terminal nets and active gates of every transistor
    nets, dummies = {}, {}
    for name, instance in sorted(design.virtual_instances.items()):
        if instance.cellname in TRANSISTORS:
            given = instance.params if isinstance(instance.params, dict) else {}
            nets[name] = {key: str(given[key]) if given.get(key) else "" for key in TERMINALS}
            dummies[name] = {"dummies": int(given.get("dummies") or 0), "dummy": str(given.get("dummy") or "")}
    try:
        shapes = design_shapes(design)
    except LayoutError as error:
        raise LayoutCheckError(f"the cell cannot be flattened: {error}") from None
    gates = _active_gates(shapes, {name: {**nets[name], **dummies[name]} for name in nets})
    parts = {name: {**nets[name], "gates": [list(box) for box in gates.get(name, [])]} for name in nets}

    values = {
        "written_by":   WRITER,
        "cell":         cell,
        "supply":       declared["supply"],
        "bulk_driven":  declared["bulk_driven"],
        "arrays":       declared["arrays"],
        "parts":        parts,
    }
    validated(values)
    return values


# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------

def _text(values):
    """JSON with one line a part and one line an array, which keeps a diff readable."""
    lines = ["{"]
    for key in KEYS[:-2]:
        lines.append(f"  {json.dumps(key)}: {json.dumps(values[key])},")
    lines.append('  "arrays": [')
    arrays = [json.dumps(array_rows(array)) for array in values["arrays"]]
    lines += [f"    {array}," for array in arrays[:-1]] + [f"    {array}" for array in arrays[-1:]]
    lines.append("  ],")
    lines.append('  "parts": {')
    parts = [f"    {json.dumps(name)}: {json.dumps(part)}" for name, part in values["parts"].items()]
    lines += [part + "," for part in parts[:-1]] + parts[-1:]
    lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_declaration(design, path, cell):
    """Write the declaration of a generated cell at path; the file appears whole or not at all."""
    text = _text(from_design(design, cell))
    (target,) = write_atomic({Path(path): text})
    return target


def _unique(pairs):
    keys = [key for key, _ in pairs]
    twice = sorted({key for key in keys if keys.count(key) > 1})
    if twice:
        raise LayoutCheckError(f"the declaration gives {', '.join(twice)} twice")
    return dict(pairs)


def read_declaration(path):
    """The Declaration in a file, or LayoutCheckError where it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"no declaration at {path.as_posix()}")
    text = read_text(path, LayoutCheckError, strict=True)
    try:
        values = json.loads(text, object_pairs_hook=_unique)
    except json.JSONDecodeError as error:
        raise LayoutCheckError(f"the declaration {path.name} is not JSON ({error})") from None
    return validated(values)
