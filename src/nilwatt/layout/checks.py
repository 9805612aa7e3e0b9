# ============================================================================
# checks.py    ring and dummy check of written GDS cells
# ============================================================================

import os
import textwrap
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import klayout.db as kdb

# Generators still take DECLARATION from here, the key of their design.params.
from .declaration import (DECLARATION, LayoutCheckError, array_rows, declaration_path,
                          read_declaration)
from .technology import UNIT_M, gds_layer

LAYERS = ("nwell", "diff", "tap", "poly", "licon1", "psdm")
REPORT_WIDTH = 92

# An end dummy counts where its gate lies within this many nm of the array's
# outer gate, edge to edge. The templates leave 0.8 um there, one diffusion
# space and two contacted ends, and the project allows 1 um.
DUMMY_REACH = 1000

# The gates of each device of an array must be centred on the array's centre
# within one manufacturing grid step, in nm, the least that a shape can move.
CENTROID_SLACK = 5


@dataclass(frozen=True)
class Finding:
    item:    str
    passed:  bool
    text:    str


# ----------------------------------------------------------------------------
# Written shapes
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Gate:
    box:    kdb.Box
    owner:  str

    @property
    def active(self):
        return self.owner is not None


def _key(box):
    return (box.left, box.bottom, box.right, box.top)


def _um(value):
    return f"{value / 1000:.3f}"


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


class Drawn:
    """The flattened layers of a written GDS, and its gates owned by the declared parts."""

    def __init__(self, path, declared):
        if not isinstance(path, (str, os.PathLike)):
            raise LayoutCheckError(f"expected a GDS file, not {type(path).__name__}")
        path = Path(path)
        if not path.is_file():
            raise LayoutCheckError(f"no GDS at {path.as_posix()}")
        layout = kdb.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise LayoutCheckError(f"{path.name} cannot be read ({error})") from None
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutCheckError(f"{path.name} has {len(tops)} top cells ({names}), not one")
        top = tops[0]
        if top.bbox().empty():
            raise LayoutCheckError(f"{path.name} has no drawn shapes")
        if top.name != declared.cell:
            raise LayoutCheckError(f"{path.name} holds cell {top.name}, but its declaration is of {declared.cell}")
        if abs(layout.dbu - UNIT_M * 1e6) > 1e-9:
            raise LayoutCheckError(f"{path.name} has a database unit of {layout.dbu} um, not the 1 nm "
                                   f"of its declared gates")

        # Flatten every layer the check reads
        self.regions = {}
        for name in LAYERS:
            index = layout.find_layer(*gds_layer((name, "drawing")))
            region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
            self.regions[name] = region.merged()

        # Gates and their owners
        owners = {box: name for name, part in declared.parts.items() for box in part.gates}
        self.gates = []
        for piece in (self.region("poly") & self.region("diff")).merged().each():
            box = piece.bbox()
            owner = owners.get(_key(box)) if piece.is_box() else None
            self.gates.append(Gate(box, owner))
        self.active = {name: [] for name in declared.parts}
        for gate in self.gates:
            if gate.active:
                self.active[gate.owner].append(gate)
        lost = [f"{name} ({len(part.gates) - len(self.active[name])} of {len(part.gates)})"
                for name, part in declared.parts.items() if len(self.active[name]) < len(part.gates)]
        if lost:
            raise LayoutCheckError(f"{path.name} lacks declared gates of {', '.join(lost)}")

    def region(self, layer):
        return self.regions[layer]

    def gates_of(self, name):
        region = kdb.Region()
        for gate in self.active[name]:
            region.insert(gate.box)
        return region


# ----------------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------------

def _pfets(drawn):
    """Declared parts with a gate in an n-well."""
    wells = drawn.region("nwell")
    return [name for name in drawn.active if not drawn.gates_of(name).interacting(wells).is_empty()]


def check_bulks(drawn, declared):
    """A pfet whose bulk is not the supply must be declared bulk-driven."""
    findings = []
    for name in sorted(_pfets(drawn)):
        bulk = declared.parts[name].nets["b"]
        if bulk != declared.supply and name not in declared.bulk_driven:
            findings.append(Finding(f"ring {name}", False, f"its well is {bulk}, not {declared.supply}, "
                                                            f"but it is not declared bulk-driven"))
    return findings


def check_wells(drawn, declared):
    """Every n-well that holds a gate is the supply well or a declared bulk-driven part's.

    The supply well is an n-well in which a part whose bulk is the supply has
    a gate.
    """
    findings = []
    supplied, driven = 0, 0
    for well in drawn.region("nwell").each():
        inside = [gate for gate in drawn.gates if well.touches(gate.box)]
        if not inside:
            continue
        owners = sorted({gate.owner for gate in inside if gate.active})
        if any(declared.parts[name].nets["b"] == declared.supply for name in owners):
            supplied += 1
            continue
        if any(name in declared.bulk_driven for name in owners):
            driven += 1
            continue
        reason = (f"no part whose bulk is {declared.supply} has a gate in it, so it is not the supply well, "
                  f"and no declared bulk-driven part is drawn in it")
        if owners:
            findings.append(Finding(f"well {' '.join(owners)}", False, reason))
        else:
            corner = well.bbox()
            findings.append(Finding(f"well at {_um(corner.left)}, {_um(corner.bottom)} um", False,
                                    f"it holds {_count(len(inside), 'gate')} of no declared part, {reason}"))
    if findings:
        return findings
    if not supplied + driven:
        return [Finding("wells", True, "no n-well holds a gate")]
    return [Finding("wells", True, f"{_count(supplied, 'supply well')} and {_count(driven, 'well')} of "
                                   f"bulk-driven parts hold every gate in an n-well")]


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
    diffusion = drawn.region("diff").interacting(drawn.gates_of(name))
    wells = drawn.region("nwell")
    if not (diffusion - wells).is_empty():
        return Finding(item, False, "its diffusion is not wholly inside an n-well")
    well = wells.interacting(diffusion)
    if well.count() != 1:
        return Finding(item, False, f"its diffusion spans {well.count()} n-wells")
    others = sorted(owner for owner in drawn.active if owner != name
                    and not drawn.gates_of(owner).interacting(well).is_empty())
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
    name = outer.owner
    if neighbour is None:
        return f"no gate {side} of {name}"
    if neighbour.active:
        return f"the gate {side} of {name} is an active finger of {neighbour.owner}"
    gap = (outer.box.left - neighbour.box.right) if side == "left" else (neighbour.box.left - outer.box.right)
    if gap > DUMMY_REACH:
        return f"the {side} dummy of {name} is {_um(gap)} um from its outer gate, past {_um(DUMMY_REACH)} um"
    if neighbour.box.width() != outer.box.width():
        return (f"the {side} dummy of {name} is {_um(neighbour.box.width())} um long, "
                f"its outer gate {_um(outer.box.width())} um")
    if neighbour.box.bottom > outer.box.bottom or neighbour.box.top < outer.box.top:
        return f"the {side} dummy of {name} does not span its outer gate's width"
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
    level = [gate for gate in gates if min(gate.box.top, top) > max(gate.box.bottom, bottom)]
    left = min(active, key=lambda gate: gate.box.left)
    right = max(active, key=lambda gate: gate.box.right)
    ends = (_end(level, left, "left"), _end(level, right, "right"))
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


def _balance(declared, rows, mine):
    """Faults where a device's gates are not centred on the array's centre.

    The parts of one device are those whose four terminals share their nets.
    """
    sides = {}
    for name in [name for row in rows for name in row]:
        nets = declared.parts[name].nets
        sides.setdefault(tuple(nets[key] for key in ("d", "g", "s", "b")), []).append(name)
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


def check_array(drawn, declared, rows):
    """A matched array in its declared rows and order, a dummy at each end of each row,
    and the gates of each of its devices centred on the array's centre.

    rows is a list of rows, or a plain list of names for a single row.
    """
    rows = array_rows(rows)
    item = "dummies " + " / ".join(" ".join(row) for row in rows)
    mine = {name: drawn.active[name] for row in rows for name in row}

    faults, gaps = [], []
    for index, row in enumerate(rows):
        prefix = f"row {index + 1}: " if len(rows) > 1 else ""
        found, ends = _check_row(row, mine, drawn.gates)
        faults += [prefix + fault for fault in found]
        gaps += ends or []
    if faults:
        return Finding(item, False, ", and ".join(faults))
    bands = [_band([gate for name in row for gate in mine[name]]) for row in rows]
    for (a, band_a), (b, band_b) in combinations(enumerate(bands), 2):
        if min(band_a[1], band_b[1]) > max(band_a[0], band_b[0]):
            return Finding(item, False, f"its rows {a + 1} and {b + 1} are drawn in one row")
    faults = _balance(declared, rows, mine)
    if faults:
        return Finding(item, False, ", and ".join(faults))
    spread = _um(min(gaps)) + (f" to {_um(max(gaps))}" if max(gaps) > min(gaps) else "")
    return Finding(item, True, f"in order and balanced, end dummies {spread} um from the outer gates")


# ----------------------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------------------

def check_cell(path, declared):
    """Findings of the ring and dummy check on one written GDS and its declaration.

    Raises LayoutCheckError where the GDS cannot be checked against the
    declaration.
    """
    drawn = Drawn(path, declared)
    findings = check_bulks(drawn, declared)
    rings = _rings(drawn)
    findings += [check_ring(drawn, name, rings) for name in declared.bulk_driven]
    findings += check_wells(drawn, declared)
    findings += [check_array(drawn, declared, rows) for rows in declared.arrays]
    return findings


def report_text(gds, declared, findings):
    flagged = [finding for finding in findings if not finding.passed]
    supply = declared.supply
    paragraphs = [
        f"The check ran on the written GDS {gds.name}, flattened from its one top cell {declared.cell}, "
        f"with the parts and matched arrays that the layout step declared in {declaration_path(gds).name}. "
        "A gate is poly over diffusion. It is an active gate of a part where it coincides with one of "
        "that part's declared gates, and a dummy or a gate of no declared part otherwise.",

        f"Each of the {len(declared.bulk_driven)} bulk-driven parts must sit alone in an n-well inside a "
        "closed, contacted p+ ring, a loop of tap over p+ implant outside the n-wells with licon on it. "
        f"An n-well in which a part whose bulk is {supply} has a gate is the supply well. Every other "
        "n-well that holds a gate must hold a declared bulk-driven part, and every part with a gate in "
        f"an n-well whose bulk is not {supply} must be declared bulk-driven.",

        f"Each row of the {len(declared.arrays)} matched arrays must lie in one drawn row of its own in "
        "its declared order, with a dummy gate of the same length and at least the same width within "
        f"{_um(DUMMY_REACH)} um of each outer gate. The gates of each device of an array must be centred "
        f"on the array's centre within {CENTROID_SLACK} nm.",

        "Spacings, enclosures and connections are signoff's DRC and LVS and were not checked here.",
    ]
    lines = [f"{gds.stem} ring and dummy check, written by nilwatt layout", ""]
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, REPORT_WIDTH) + [""]
    width = max((len(finding.item) for finding in findings), default=0)
    for finding in findings:
        lines.append(f"{'pass' if finding.passed else 'FLAG'}  {finding.item:<{width}}  {finding.text}")
    if findings:
        lines.append("")
    verdict = f"{len(flagged)} of {len(findings)} items flagged" if flagged else f"all {len(findings)} items pass"
    lines.append(f"verdict: {'FLAGGED' if flagged else 'PASS'}, {verdict}")
    return "\n".join(lines) + "\n"


def _not_run(gds, reason):
    return (f"{gds.stem} ring and dummy check, written by nilwatt layout\n\n"
            f"The check was to run on the written GDS {gds.name} with {declaration_path(gds).name}.\n\n"
            f"not run: {reason}\n\nverdict: NOT RUN\n")


def check_layouts(folder, shown=None):
    """Check every GDS of a folder with the declaration beside it and write folder/CELL.layout.txt.

    Returns the reports written, and hands each to shown as it is written.
    Every report is written before LayoutCheckError is raised for the cells
    that were flagged or could not be checked.
    """
    folder = Path(folder)
    found = sorted(path for path in folder.glob("*.gds") if not path.name.startswith("."))
    if not found:
        raise LayoutCheckError(f"ring and dummy check: no GDS in {folder.as_posix()} to check")
    written, failed = [], []
    for gds in found:
        report = folder / f"{gds.stem}.layout.txt"
        try:
            declared = read_declaration(declaration_path(gds))
            findings = check_cell(gds, declared)
            text = report_text(gds, declared, findings)
            if not all(finding.passed for finding in findings):
                failed.append(f"{gds.stem} is flagged, see {report.as_posix()}")
        except LayoutCheckError as error:
            text = _not_run(gds, error)
            failed.append(f"{gds.stem} could not be checked ({error})")
        except Exception as error:
            # Report a crash in the check as a cell not checked, so that the
            # reports of the other cells are still written.
            text = _not_run(gds, f"the check failed with {type(error).__name__}: {error}")
            failed.append(f"{gds.stem} could not be checked ({type(error).__name__}: {error})")
        report.write_text(text)
        written.append(report)
        if shown:
            shown(report)
    if failed:
        raise LayoutCheckError("ring and dummy check: " + ", ".join(failed))
    return written
