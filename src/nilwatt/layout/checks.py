# ============================================================================
# checks.py    ring and dummy check of drawn cells
# ============================================================================

from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import klayout.db as kdb
from laygo2.object.database import Design

from .gds import design_shapes
from .technology import LayoutError

# Key of design.params under which a generator declares what to check
DECLARATION = "ring_and_dummy"
TRANSISTORS = ("nfet_01v8_lvt", "pfet_01v8_lvt")

# An end dummy counts where its gate lies within this many nm of the array's
# outer gate, edge to edge. The templates leave 0.8 um there, one diffusion
# space and two contacted ends, and the project allows 1 um.
DUMMY_REACH = 1000

# The gates of each device of an array must be centred on the array's centre
# within one manufacturing grid step, in nm, the least that a shape can move.
CENTROID_SLACK = 5


class LayoutCheckError(LayoutError):
    """A cell that the ring and dummy check flags or cannot check."""


@dataclass(frozen=True)
class Finding:
    item:    str
    passed:  bool
    text:    str


# ----------------------------------------------------------------------------
# Drawn shapes
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Gate:
    box:    kdb.Box
    owner:  str
    active: bool


class Drawn:
    """The flattened rectangles of a design, the same that the GDS writer writes."""

    def __init__(self, design):
        if not isinstance(design, Design):
            raise LayoutCheckError(f"expected a drawn cell, not {type(design).__name__}")
        self.devices = {name: instance for name, instance in design.virtual_instances.items()
                        if instance.cellname in TRANSISTORS}
        self.layers = {}
        self.owned = {}
        try:
            shapes = design_shapes(design)
        except LayoutError as error:
            raise LayoutCheckError(f"the cell cannot be flattened: {error}") from None
        for layer, corners, net, where in shapes:
            (x0, y0), (x1, y1) = corners.astype(int).tolist()
            box = kdb.Box(x0, y0, x1, y1)
            owner = where.split("/")[0]
            self.layers.setdefault(layer[0], []).append((box, net, owner))
            self.owned.setdefault((owner, layer[0]), kdb.Region()).insert(box)
        if not self.layers:
            raise LayoutCheckError("the cell has no drawn shapes")

    def region(self, layer):
        region = kdb.Region()
        for box, _, _ in self.layers.get(layer, []):
            region.insert(box)
        return region.merged()

    def of(self, owner, layer):
        return self.owned.get((owner, layer), kdb.Region()).merged()

    def gates(self):
        """Every poly rectangle where it crosses diffusion, as one gate each."""
        diffusion = self.region("diff")
        found = []
        for box, net, owner in self.layers.get("poly", []):
            instance = self.devices.get(owner)
            active = instance is not None and net == str(instance.params.get("g"))
            for piece in (kdb.Region(box) & diffusion).each():
                found.append(Gate(piece.bbox(), owner, active))
        return found


# ----------------------------------------------------------------------------
# Declaration
# ----------------------------------------------------------------------------

def _names(value, what):
    if not isinstance(value, (list, tuple)) or not all(isinstance(name, str) and name for name in value):
        raise LayoutCheckError(f"{what} must be a list of device names, not {value!r}")
    if len(set(value)) != len(value):
        raise LayoutCheckError(f"{what} names a device twice")
    return list(value)


def _array(value):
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


def declaration(design):
    """(supply, bulk-driven parts, arrays) that a generator declared on its design.

    Each array is a list of rows, bottom first, each a list of part names
    from left to right; a plain list of names declares a single row.
    """
    params = getattr(design, "params", None) or {}
    declared = params.get(DECLARATION) if isinstance(params, dict) else None
    if declared is None:
        name = getattr(design, "name", "?")
        raise LayoutCheckError(f"cell {name} declares no bulk-driven devices or matched arrays "
                               f"(design.params['{DECLARATION}'])")
    if not isinstance(declared, dict) or set(declared) != {"supply", "bulk_driven", "arrays"}:
        raise LayoutCheckError(f"the ring and dummy declaration must hold supply, bulk_driven and "
                               f"arrays, not {declared!r}")
    supply = declared["supply"]
    if not isinstance(supply, str) or not supply:
        raise LayoutCheckError(f"the supply must be a net name, not {supply!r}")
    bulk_driven = _names(declared["bulk_driven"], "bulk_driven")
    arrays = declared["arrays"]
    if not isinstance(arrays, (list, tuple)):
        raise LayoutCheckError(f"arrays must be a list of device lists, not {arrays!r}")
    return supply, bulk_driven, [_array(array) for array in arrays]


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

def _rings(drawn):
    """Closed p+ tap loops as (hole region, contact count)."""
    ptap = ((drawn.region("tap") & drawn.region("psdm")) - drawn.region("nwell")).merged()
    contacts = drawn.region("licon1")
    found = []
    for polygon in ptap.each():
        contacted = (contacts & kdb.Region(polygon)).count()
        for hole in range(polygon.holes()):
            found.append((kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole)))), contacted))
    return found


def check_ring(drawn, name, rings):
    """A bulk-driven part alone in its n-well, inside a closed, contacted p+ ring."""
    item = f"ring {name}"
    instance = drawn.devices.get(name)
    if instance is None:
        raise LayoutCheckError(f"bulk-driven device {name} is not drawn in the cell")
    if instance.cellname != "pfet_01v8_lvt":
        raise LayoutCheckError(f"bulk-driven device {name} is a {instance.cellname}, not a pfet")
    diffusion = drawn.of(name, "diff")
    if diffusion.is_empty():
        raise LayoutCheckError(f"bulk-driven device {name} has no drawn diffusion")

    wells = drawn.region("nwell")
    if not (diffusion - wells).is_empty():
        return Finding(item, False, "its diffusion is not wholly inside an n-well")
    well = wells.interacting(diffusion)
    if well.count() != 1:
        return Finding(item, False, f"its diffusion spans {well.count()} n-wells")
    others = sorted(owner for owner in drawn.devices if owner != name
                    and not (drawn.of(owner, "diff") & well).is_empty())
    if others:
        return Finding(item, False, f"its n-well also holds {', '.join(others)}")

    enclosing = [contacted for hole, contacted in rings if (well - hole).is_empty()]
    if not enclosing:
        return Finding(item, False, "no closed p+ ring encloses its n-well")
    if not any(enclosing):
        return Finding(item, False, "the p+ ring around its n-well has no contact")
    return Finding(item, True, f"own n-well inside a closed p+ ring of {max(enclosing)} contacts")


# ----------------------------------------------------------------------------
# End dummies
# ----------------------------------------------------------------------------

def _end(gates, outer, side):
    """The gate next to the outer gate on one side, or None."""
    if side == "left":
        beyond = [gate for gate in gates if gate.box.right <= outer.box.left]
        return max(beyond, key=lambda gate: gate.box.right, default=None)
    beyond = [gate for gate in gates if gate.box.left >= outer.box.right]
    return min(beyond, key=lambda gate: gate.box.left, default=None)


def _judge_end(outer, neighbour, side):
    if neighbour is None:
        return f"no gate {side} of {outer.owner}"
    if neighbour.active:
        return f"the gate {side} of {outer.owner} is an active finger of {neighbour.owner}"
    gap = (outer.box.left - neighbour.box.right) if side == "left" else (neighbour.box.left - outer.box.right)
    if gap > DUMMY_REACH:
        return f"the {side} dummy is {gap / 1000:.3f} um from the outer gate, past {DUMMY_REACH / 1000:.3f} um"
    if neighbour.box.width() != outer.box.width():
        return (f"the {side} dummy is {neighbour.box.width() / 1000:.3f} um long, "
                f"the outer gate {outer.box.width() / 1000:.3f} um")
    if neighbour.box.bottom > outer.box.bottom or neighbour.box.top < outer.box.top:
        return f"the {side} dummy does not span the outer gate's width"
    return None


def _band(active):
    """Lowest top and highest bottom of a set of gates, which overlap where bottom < top."""
    return max(gate.box.bottom for gate in active), min(gate.box.top for gate in active)


def _check_row(row, mine, gates):
    """Faults of one row of an array, and the gaps to its two end dummies where it has no fault.

    The row must lie in one drawn row, in its declared order, with a dummy at
    each end.
    """
    active = [gate for name in row for gate in mine[name]]
    bottom, top = _band(active)
    if top <= bottom:
        return ["its parts are not in one row"], None
    centres = sorted(row, key=lambda name: sum(g.box.center().x for g in mine[name]) / len(mine[name]))
    if centres != row:
        return [f"its parts are drawn in the order {' '.join(centres)}"], None
    beside = [gate for gate in gates if min(gate.box.top, top) > max(gate.box.bottom, bottom)]
    left = min(active, key=lambda gate: gate.box.left)
    right = max(active, key=lambda gate: gate.box.right)
    ends = (_end(beside, left, "left"), _end(beside, right, "right"))
    faults = [fault for fault in (_judge_end(left, ends[0], "left"), _judge_end(right, ends[1], "right"))
              if fault]
    if faults:
        return faults, None
    return [], (left.box.left - ends[0].box.right, ends[1].box.left - right.box.right)


def _centroid(active):
    area = sum(gate.box.area() for gate in active)
    x = sum(gate.box.area() * (gate.box.left + gate.box.right) / 2 for gate in active) / area
    y = sum(gate.box.area() * (gate.box.bottom + gate.box.top) / 2 for gate in active) / area
    return x, y


def _balance(drawn, rows, mine):
    """Faults where a device's gates are not centred on the array's centre.

    The parts of one device are those whose four terminals share their nets.
    """
    sides = {}
    for name in [name for row in rows for name in row]:
        params = drawn.devices[name].params
        if not isinstance(params, dict) or any(not params.get(key) for key in ("d", "g", "s", "b")):
            raise LayoutCheckError(f"matched part {name} does not name the nets of its four terminals")
        sides.setdefault(tuple(str(params[key]) for key in ("d", "g", "s", "b")), []).append(name)
    if len(sides) < 2:
        return ["its parts all belong to one device, so nothing in it is matched"]
    centre = _centroid([gate for found in mine.values() for gate in found])
    faults = []
    for side in sides.values():
        x, y = _centroid([gate for name in side for gate in mine[name]])
        dx, dy = x - centre[0], y - centre[1]
        if max(abs(dx), abs(dy)) > CENTROID_SLACK:
            faults.append(f"the gates of {' '.join(side)} are centred {dx:+.1f} nm across and {dy:+.1f} nm "
                          f"up from the array's centre, past {CENTROID_SLACK} nm")
    return faults


def check_array(drawn, rows, gates):
    """A matched array in its declared rows and order, a dummy at each end of each row,
    and the gates of each of its devices centred on the array's centre.

    rows is a list of rows, or a plain list of names for a single row.
    """
    rows = _array(rows)
    item = "dummies " + " / ".join(" ".join(row) for row in rows)
    for row in rows:
        for name in row:
            if name not in drawn.devices:
                raise LayoutCheckError(f"matched part {name} is not drawn in the cell")
    mine = {name: [gate for gate in gates if gate.owner == name and gate.active] for row in rows for name in row}
    for name, found in mine.items():
        if not found:
            raise LayoutCheckError(f"matched part {name} has no drawn gate")

    faults, gaps = [], []
    for index, row in enumerate(rows):
        prefix = f"row {index + 1}: " if len(rows) > 1 else ""
        found, ends = _check_row(row, mine, gates)
        faults += [prefix + fault for fault in found]
        gaps += ends or []
    if faults:
        return Finding(item, False, ", and ".join(faults))
    bands = [_band([gate for name in row for gate in mine[name]]) for row in rows]
    for (a, band_a), (b, band_b) in combinations(enumerate(bands), 2):
        if min(band_a[1], band_b[1]) > max(band_a[0], band_b[0]):
            return Finding(item, False, f"its rows {a + 1} and {b + 1} are drawn in one row")
    faults = _balance(drawn, rows, mine)
    if faults:
        return Finding(item, False, ", and ".join(faults))
    spread = f"{min(gaps) / 1000:.3f}" + (f" to {max(gaps) / 1000:.3f}" if max(gaps) > min(gaps) else "")
    return Finding(item, True, f"in order and balanced, end dummies {spread} um from the outer gates")


# ----------------------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------------------

def check_cell(design, supply, bulk_driven, arrays):
    """Findings of the ring and dummy check on one drawn cell.

    Every pfet whose bulk is not the supply must be among bulk_driven.
    Raises LayoutCheckError where the cell or the lists cannot be checked.
    """
    drawn = Drawn(design)
    findings = []
    for name, instance in sorted(drawn.devices.items()):
        bulk = instance.params.get("b") if isinstance(instance.params, dict) else None
        if instance.cellname == "pfet_01v8_lvt" and bulk != supply and name not in bulk_driven:
            findings.append(Finding(f"ring {name}", False,
                                    f"its well is {bulk}, not {supply}, but it is not declared bulk-driven"))
    rings = _rings(drawn)
    findings += [check_ring(drawn, name, rings) for name in bulk_driven]
    gates = drawn.gates()
    findings += [check_array(drawn, array, gates) for array in arrays]
    return findings


def report_text(name, findings, bulk_driven, arrays):
    flagged = [finding for finding in findings if not finding.passed]
    lines = [
        f"{name} ring and dummy check, written by nilwatt layout",
        "",
        "The check ran on the drawn rectangles of the generated cell, flattened as the GDS writer",
        f"writes them. Each of the {len(bulk_driven)} bulk-driven parts must sit alone in an n-well inside a",
        f"closed, contacted p+ ring. Each row of the {len(arrays)} matched arrays must lie in one drawn",
        "row of its own in its declared order, with a dummy gate of the same length and at least",
        f"the same width within {DUMMY_REACH / 1000:.3f} um of each outer gate. The gates of each device of",
        f"an array must be centred on the array's centre within {CENTROID_SLACK} nm. Spacings, enclosures",
        "and connections are left to signoff's DRC and LVS and were not checked here.",
        "",
    ]
    width = max((len(finding.item) for finding in findings), default=0)
    for finding in findings:
        lines.append(f"{'pass' if finding.passed else 'FLAG'}  {finding.item:<{width}}  {finding.text}")
    if findings:
        lines.append("")
    verdict = f"{len(flagged)} of {len(findings)} items flagged" if flagged else f"all {len(findings)} items pass"
    lines.append(f"verdict: {'FLAGGED' if flagged else 'PASS'}, {verdict}")
    return "\n".join(lines) + "\n"


def check_layouts(cells, folder):
    """Check each drawn cell and write folder/CELL.layout.txt; returns the reports written.

    cells maps cell names to their designs. Every report is written before
    LayoutCheckError is raised for the cells that were flagged or could not
    be checked.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written, failed = [], []
    for name, design in cells.items():
        path = folder / f"{name}.layout.txt"
        try:
            supply, bulk_driven, arrays = declaration(design)
            findings = check_cell(design, supply, bulk_driven, arrays)
            text = report_text(name, findings, bulk_driven, arrays)
            if not all(finding.passed for finding in findings):
                failed.append(f"{name} is flagged, see {path.as_posix()}")
        except LayoutCheckError as error:
            text = f"{name} ring and dummy check, written by nilwatt layout\n\nnot run: {error}\n\nverdict: NOT RUN\n"
            failed.append(f"{name} could not be checked ({error})")
        path.write_text(text)
        written.append(path)
    if failed:
        raise LayoutCheckError("ring and dummy check: " + ", ".join(failed))
    return written
