# ============================================================================
# test_layout_checks.py    ring and dummy check on written GDS and copies
# ============================================================================

import copy
import json
import shutil
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from nilwatt.cli import main
from nilwatt.design import CELLS, load_cell, load_design
from nilwatt.layout import cells
from nilwatt.layout.assemble import assemble
from nilwatt.layout.checks import (CENTROID_SLACK, DECLARATION, DUMMY_REACH, Drawn, LayoutCheckError,
                                   check_cell, check_layouts)
from nilwatt.layout.declaration import WRITER, declaration_path, read_declaration, write_declaration
from nilwatt.layout.gds import write_gds
from nilwatt.layout.technology import gds_layer

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "layout"
CELL = "adsm_comparator"


def write(design, folder, cell):
    """The GDS and its declaration, as the layout step writes them."""
    gds = Path(folder) / f"{cell}.gds"
    write_gds(design, gds, cell)
    write_declaration(design, declaration_path(gds), cell)
    return gds


@pytest.fixture(scope="module")
def drawn_cell():
    generator = cells.GENERATORS[CELL]
    return generator(load_design(ROOT / "design" / "adsm.toml"), load_cell(ROOT / CELLS / f"{CELL}.toml"))


@pytest.fixture(scope="module")
def built(drawn_cell, tmp_path_factory):
    return write(drawn_cell, tmp_path_factory.mktemp("gds"), CELL)


@pytest.fixture
def planted(built, tmp_path):
    """A copy of the written GDS and its declaration to plant faults in."""
    gds = tmp_path / built.name
    shutil.copy(built, gds)
    shutil.copy(declaration_path(built), declaration_path(gds))
    return gds


def flagged(gds):
    return {finding.item: finding.text for finding in check_cell(gds, read_declaration(declaration_path(gds)))
            if not finding.passed}


def array_item(rows):
    return "dummies " + " / ".join(" ".join(row) for row in rows)


# ----------------------------------------------------------------------------
# Planting helpers
# ----------------------------------------------------------------------------

def edit(gds, layer, change):
    """Replace the shapes of one layer of a flat GDS by change(their region)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    shapes = top.shapes(layout.layer(*gds_layer((layer, "drawing"))))
    region = change(kdb.Region(shapes))
    shapes.clear()
    shapes.insert(region)
    layout.write(str(gds))


def redeclare(gds, change):
    """Rewrite the declaration beside a GDS through change(its values)."""
    path = declaration_path(gds)
    values = json.loads(path.read_text())
    change(values)
    path.write_text(json.dumps(values))


def looked_at(gds):
    return Drawn(gds, read_declaration(declaration_path(gds)))


def boxes(*found):
    region = kdb.Region()
    for box in found:
        region.insert(box)
    return region


def ring_around(gds, name):
    """The closed tap loop around a part's n-well."""
    drawn = looked_at(gds)
    well = drawn.region("nwell").interacting(drawn.gates_of(name))
    ptap = ((drawn.region("tap") & drawn.region("psdm")) - drawn.region("nwell")).merged()
    for loop in ptap.each():
        for hole in range(loop.holes()):
            if (well - kdb.Region(kdb.Polygon(list(loop.each_point_hole(hole))))).is_empty():
                return loop
    raise AssertionError(f"no ring around {name}")


def outer_gate(drawn, name, side):
    pick = min if side == "left" else max
    return pick(drawn.active[name], key=lambda gate: gate.box.left).box


def end_dummy(drawn, name, side):
    """The nearest gate of no part beyond a part's outer gate, in its row."""
    outer = outer_gate(drawn, name, side)
    level = [gate.box for gate in drawn.gates if not gate.active
             and min(gate.box.top, outer.top) > max(gate.box.bottom, outer.bottom)]
    if side == "left":
        return max((box for box in level if box.right <= outer.left), key=lambda box: box.right)
    return min((box for box in level if box.left >= outer.right), key=lambda box: box.left)


def move(gds, gate_boxes, dx=0, dy=0):
    """Move the poly and the diffusion under some gates."""
    gates = boxes(*gate_boxes)
    for layer in ("poly", "diff"):
        edit(gds, layer, lambda region: (region - region.interacting(gates)) + region.interacting(gates).moved(dx, dy))


def move_part(gds, name, dx=0, dy=0):
    """Move a part's gates and its declared gates alike."""
    move(gds, looked_at(gds).gates_of(name).each(), dx, dy)

    def shifted(values):
        values["parts"][name]["gates"] = [[x0 + dx, y0 + dy, x1 + dx, y1 + dy]
                                          for x0, y0, x1, y1 in values["parts"][name]["gates"]]
    redeclare(gds, shifted)


# ----------------------------------------------------------------------------
# The comparator as written
# ----------------------------------------------------------------------------

def test_comparator_passes(built):
    declared = read_declaration(declaration_path(built))
    findings = check_cell(built, declared)
    assert [finding for finding in findings if not finding.passed] == []
    assert sorted(finding.item for finding in findings) == sorted(
        [f"ring {name}" for name in declared.bulk_driven] + ["wells"] + [array_item(a) for a in declared.arrays])


def test_declaration_beside_the_gds(built, drawn_cell):
    path = built.with_name(f"{CELL}.groups.json")
    values = json.loads(path.read_text())
    assert list(values)[0] == "written_by" and values["written_by"] == WRITER
    declared = drawn_cell.params[DECLARATION]
    assert values["cell"] == CELL and values["supply"] == declared["supply"]
    assert values["bulk_driven"] == list(declared["bulk_driven"])
    assert len(values["arrays"]) == len(declared["arrays"])
    transistors = {name for name, instance in drawn_cell.virtual_instances.items()
                   if instance.cellname in ("nfet_01v8_lvt", "pfet_01v8_lvt")}
    assert set(values["parts"]) == transistors
    for name, part in values["parts"].items():
        instance = drawn_cell.virtual_instances[name]
        assert {key: part[key] for key in "dgsb"} == {key: str(instance.params[key]) for key in "dgsb"}
        assert len(part["gates"]) == instance.params["nf"]


def test_report_of_the_comparator(built, tmp_path):
    shutil.copy(built, tmp_path)
    shutil.copy(declaration_path(built), tmp_path)
    (path,) = check_layouts(tmp_path)
    assert path == tmp_path / f"{CELL}.layout.txt"
    text = path.read_text()
    assert text.splitlines()[0] == f"{CELL} ring and dummy check, written by nilwatt layout"
    assert f"The check ran on the written GDS {CELL}.gds" in text
    assert "Spacings, enclosures and connections are signoff's DRC and LVS and were not checked here." in text
    items = len(check_cell(built, read_declaration(declaration_path(built))))
    assert text.endswith(f"verdict: PASS, all {items} items pass\n")


def test_hierarchical_copy_passes(planted):
    layout = kdb.Layout()
    layout.read(str(planted))
    core = layout.top_cell()
    core.name = "core"
    top = layout.create_cell(CELL)
    top.insert(kdb.CellInstArray(core.cell_index(), kdb.Trans()))
    layout.write(str(planted))
    assert flagged(planted) == {}


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

def test_removed_ring_is_flagged(planted):
    name = read_declaration(declaration_path(planted)).bulk_driven[0]
    ring = kdb.Region(ring_around(planted, name))
    edit(planted, "tap", lambda tap: tap - ring)
    assert flagged(planted) == {f"ring {name}": "no closed p+ ring encloses its n-well"}


def test_ring_open_on_one_side_is_flagged(planted):
    name = read_declaration(declaration_path(planted)).bulk_driven[-1]
    loop = ring_around(planted, name)
    outer = loop.bbox()
    inner = kdb.Polygon(list(loop.each_point_hole(0))).bbox()
    middle = (inner.bottom + inner.top) // 10 * 5
    cut = kdb.Region(kdb.Box(outer.left - 100, middle, inner.left, middle + 5))
    edit(planted, "tap", lambda tap: tap - cut)
    assert flagged(planted) == {f"ring {name}": "no closed p+ ring encloses its n-well"}


def test_ring_without_contacts_is_flagged(planted):
    name = read_declaration(declaration_path(planted)).bulk_driven[0]
    ring = kdb.Region(ring_around(planted, name))
    edit(planted, "licon1", lambda licon: licon - licon.interacting(ring))
    assert flagged(planted) == {f"ring {name}": "the p+ ring around its n-well has no contact"}


def test_shared_well_is_flagged(planted):
    drawn = looked_at(planted)
    wells = {name: drawn.region("nwell").interacting(drawn.gates_of(name)).bbox()
             for name in read_declaration(declaration_path(planted)).bulk_driven}
    pairs = [(a, b) for a in wells for b in wells if wells[a].right < wells[b].left
             and min(wells[a].top, wells[b].top) > max(wells[a].bottom, wells[b].bottom)]
    left, right = min(pairs, key=lambda pair: wells[pair[1]].left - wells[pair[0]].right)
    bridge = kdb.Region(kdb.Box(wells[left].right - 1000, wells[left].bottom + 1000,
                                wells[right].left + 1000, wells[left].top - 1000))
    edit(planted, "nwell", lambda nwell: nwell + bridge)
    found = flagged(planted)
    assert found[f"ring {left}"] == f"its n-well also holds {right}"
    assert found[f"ring {right}"] == f"its n-well also holds {left}"


# ----------------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------------

def test_undeclared_bulk_driven_pfet_is_flagged(planted):
    declared = read_declaration(declaration_path(planted))
    name = declared.bulk_driven[-1]
    redeclare(planted, lambda values: values["bulk_driven"].remove(name))
    bulk = declared.parts[name].nets["b"]
    assert flagged(planted) == {
        f"ring {name}": f"its well is {bulk}, not {declared.supply}, but it is not declared bulk-driven",
        f"well {name}": f"no part whose bulk is {declared.supply} has a gate in it, so it is not the supply well, "
                        f"and no declared bulk-driven part is drawn in it"}


def plant_pfet(gds):
    """A pfet of one 0.35 um gate in an n-well of its own, right of the cell; returns its gate."""
    layout = kdb.Layout()
    layout.read(str(gds))
    edge = layout.top_cell().bbox()
    x, y = edge.right + 5000, edge.bottom
    gate = kdb.Box(x + 500, y, x + 850, y + 2000)
    edit(gds, "nwell", lambda nwell: nwell + boxes(kdb.Box(x - 1000, y - 1000, x + 2350, y + 3000)))
    edit(gds, "diff", lambda diff: diff + boxes(kdb.Box(x, y, x + 1350, y + 2000)))
    edit(gds, "poly", lambda poly: poly + boxes(kdb.Box(x + 500, y - 130, x + 850, y + 2130)))
    return gate


def test_pfet_of_no_declared_part_is_flagged(planted):
    gate = plant_pfet(planted)
    supply = read_declaration(declaration_path(planted)).supply
    corner = f"{(gate.left - 1500) / 1000:.3f}, {(gate.bottom - 1000) / 1000:.3f}"
    assert flagged(planted) == {
        f"well at {corner} um": f"it holds 1 gate of no declared part, no part whose bulk is {supply} has a gate "
                                f"in it, so it is not the supply well, and no declared bulk-driven part is drawn in it"}


@pytest.mark.parametrize("bulk", ["VDD", "VNEW"])
def test_supply_well_is_the_well_of_supply_parts(planted, bulk):
    gate = plant_pfet(planted)

    def declared(values):
        values["parts"]["MNEW"] = {"d": "X", "g": "Y", "s": "VDD", "b": bulk,
                                   "gates": [[gate.left, gate.bottom, gate.right, gate.top]]}
    redeclare(planted, declared)
    found = flagged(planted)
    if bulk == "VDD":
        assert found == {}
    else:
        assert set(found) == {"ring MNEW", "well MNEW"}
        assert found["ring MNEW"] == "its well is VNEW, not VDD, but it is not declared bulk-driven"


# ----------------------------------------------------------------------------
# End dummies of the comparator
# ----------------------------------------------------------------------------

def test_removed_end_dummy_is_flagged(planted):
    rows = read_declaration(declaration_path(planted)).arrays[0]
    name = rows[0][0]
    dummy = boxes(end_dummy(looked_at(planted), name, "left"))
    edit(planted, "poly", lambda poly: poly - poly.interacting(dummy))
    found = flagged(planted)
    assert list(found) == [array_item(rows)]
    assert found[array_item(rows)].startswith("row 1: " if len(rows) > 1 else "")
    assert f"left of {name}" in found[array_item(rows)] or f"left dummy of {name}" in found[array_item(rows)]


def test_removed_right_end_dummy_is_flagged(planted):
    rows = read_declaration(declaration_path(planted)).arrays[-1]
    name = rows[-1][-1]
    dummy = boxes(end_dummy(looked_at(planted), name, "right"))
    edit(planted, "poly", lambda poly: poly - poly.interacting(dummy))
    found = flagged(planted)
    assert list(found) == [array_item(rows)]
    assert f"right of {name}" in found[array_item(rows)] or f"right dummy of {name}" in found[array_item(rows)]


def test_parts_out_of_declared_order_are_flagged(planted):
    rows = read_declaration(declaration_path(planted)).arrays[0]
    swapped = [list(row) for row in rows]
    swapped[0][:2] = swapped[0][1::-1]
    redeclare(planted, lambda values: values["arrays"].__setitem__(0, swapped))
    prefix = "row 1: " if len(rows) > 1 else ""
    assert flagged(planted) == {array_item(swapped): f"{prefix}its parts are drawn in the order {' '.join(rows[0])}"}


def test_array_across_rows_is_flagged(planted):
    drawn = looked_at(planted)
    declared = read_declaration(declaration_path(planted))
    first = declared.arrays[0][0][0]
    band = outer_gate(drawn, first, "left")
    other = next(name for rows in declared.arrays for row in rows for name in row
                 if outer_gate(drawn, name, "left").bottom >= band.top)
    redeclare(planted, lambda values: values["arrays"].append([first, other]))
    assert flagged(planted) == {f"dummies {first} {other}": "its parts are not in one row"}


# ----------------------------------------------------------------------------
# A declaration that does not match the GDS
# ----------------------------------------------------------------------------

def test_declared_part_without_gates_fails(planted):
    declared = read_declaration(declaration_path(planted))
    name = declared.arrays[0][0][0]
    count = len(declared.parts[name].gates)

    def off_by_a_grid_step(values):
        values["parts"][name]["gates"] = [[x0 + 5, y0, x1 + 5, y1] for x0, y0, x1, y1 in values["parts"][name]["gates"]]
    redeclare(planted, off_by_a_grid_step)
    with pytest.raises(LayoutCheckError, match=f"lacks declared gates of {name} \\({count} of {count}\\)"):
        flagged(planted)


def test_finger_removed_from_the_gds_fails(planted):
    declared = read_declaration(declaration_path(planted))
    name = declared.bulk_driven[0]
    finger = boxes(kdb.Box(*declared.parts[name].gates[0]))
    edit(planted, "poly", lambda poly: poly - finger)
    with pytest.raises(LayoutCheckError, match=f"lacks declared gates of {name} \\(1 of "):
        flagged(planted)


def test_two_top_cells_fail(planted):
    layout = kdb.Layout()
    layout.read(str(planted))
    stray = layout.create_cell("stray")
    stray.shapes(layout.layer(*gds_layer(("poly", "drawing")))).insert(kdb.Box(0, 0, 150, 150))
    layout.write(str(planted))
    with pytest.raises(LayoutCheckError, match="has 2 top cells"):
        flagged(planted)


def test_no_top_cell_fails(planted):
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.write(str(planted))
    with pytest.raises(LayoutCheckError, match=r"has 0 top cells \(none\), not one"):
        flagged(planted)


def test_empty_top_cell_fails(planted):
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.create_cell(CELL)
    layout.write(str(planted))
    with pytest.raises(LayoutCheckError, match="has no drawn shapes"):
        flagged(planted)


def test_unreadable_gds_fails(planted):
    planted.write_bytes(b"GDS of adsm_comparator")
    with pytest.raises(LayoutCheckError, match="cannot be read"):
        flagged(planted)


def test_gds_of_another_cell_fails(planted):
    redeclare(planted, lambda values: values.__setitem__("cell", "other_cell"))
    with pytest.raises(LayoutCheckError, match="holds cell adsm_comparator, but its declaration is of other_cell"):
        flagged(planted)


@pytest.mark.parametrize("value", [None, 42])
def test_not_a_gds_fails(planted, value):
    with pytest.raises(LayoutCheckError, match="expected a GDS file"):
        check_cell(value, read_declaration(declaration_path(planted)))


@pytest.mark.parametrize("change, words", [
    (lambda text: text[:-20], "is not JSON"),
    (lambda text: text.replace('"written_by": "nilwatt layout"', '"written_by": "someone else"'),
     "written by 'someone else', not nilwatt layout"),
    (lambda text: text.replace('  "cell"', '  "supply": "VDD",\n  "cell"', 1), "gives supply twice"),
    (lambda text: json.dumps({key: value for key, value in reversed(json.loads(text).items())}),
     "written_by first"),
    (lambda text: json.dumps({**json.loads(text), "bulk_driven": ["M99"]}), "M99 is not drawn"),
    (lambda text: json.dumps({**json.loads(text), "arrays": [["M99", "M98"]]}), "M99 is not drawn"),
    (lambda text: json.dumps({**json.loads(text), "arrays": "MX1 MX2"}), "arrays must be a list"),
    (lambda text: json.dumps({**json.loads(text), "supply": ""}), "the supply must be a net name"),
    (lambda text: json.dumps({**json.loads(text), "parts": []}), "parts must map part names"),
    (lambda text: json.dumps({**json.loads(text), "parts": {}}), "is not drawn in the cell"),
    (lambda text: json.dumps({**json.loads(text), "parts": {"MX": {"d": "A", "g": "B", "s": "C", "gates": []}}}),
     "MX must hold d, g, s, b and gates"),
    (lambda text: json.dumps({**json.loads(text), "parts": {"MX": {"d": "A", "g": "B", "s": "C", "b": "",
                                                                   "gates": [[0, 0, 5, 5]]}}}),
     "MX does not name the nets of its four terminals"),
    (lambda text: json.dumps({**json.loads(text), "parts": {"MX": {"d": "A", "g": "B", "s": "C", "b": "D",
                                                                   "gates": [[0, 0, 5]]}}}),
     "four whole nm"),
    (lambda text: json.dumps({**json.loads(text), "parts": {"MX": {"d": "A", "g": "B", "s": "C", "b": "D",
                                                                   "gates": [[0, 0, 5.5, 5]]}}}),
     "four whole nm"),
])
def test_garbled_declaration_fails(planted, change, words):
    path = declaration_path(planted)
    path.write_text(change(path.read_text()))
    with pytest.raises(LayoutCheckError, match=words):
        check_layouts(planted.parent)
    text = (planted.parent / f"{CELL}.layout.txt").read_text()
    assert "not run:" in text and text.endswith("verdict: NOT RUN\n")


def test_gds_without_declaration_fails(planted):
    declaration_path(planted).unlink()
    with pytest.raises(LayoutCheckError, match=f"{CELL} could not be checked \\(no declaration at"):
        check_layouts(planted.parent)
    assert (planted.parent / f"{CELL}.layout.txt").read_text().endswith("verdict: NOT RUN\n")


def test_folder_without_gds_fails(tmp_path):
    with pytest.raises(LayoutCheckError, match="no GDS in"):
        check_layouts(tmp_path)


@pytest.fixture
def redeclared(drawn_cell):
    """The generated cell with a declaration of its own; the shapes are shared."""
    cell = copy.copy(drawn_cell)
    cell.params = copy.deepcopy(drawn_cell.params)
    return cell


@pytest.mark.parametrize("value, words", [
    (None, "declares no bulk-driven devices"),
    ({"supply": "VDD", "bulk_driven": []}, "must hold supply, bulk_driven and arrays"),
    ({"supply": "VDD", "bulk_driven": ["M99"], "arrays": []}, "M99 is not drawn"),
    ({"supply": "VDD", "bulk_driven": [], "arrays": [[["MX1", "MX2"], []]]}, "a part in every row"),
])
def test_layout_step_refuses_a_garbled_generator_declaration(redeclared, tmp_path, value, words):
    redeclared.params[DECLARATION] = value
    with pytest.raises(LayoutCheckError, match=words):
        write_declaration(redeclared, tmp_path / f"{CELL}.groups.json", CELL)
    assert list(tmp_path.iterdir()) == []


# ----------------------------------------------------------------------------
# End dummies and balance of one row
# ----------------------------------------------------------------------------

def row_case(folder, dummies_of_ma, arrays=(("MA1", "MB1", "MB2", "MA2"),)):
    values = tomllib.loads((CASES / "check_row.toml").read_text())
    for device in values["device"]:
        if device["name"].startswith("MA"):
            device["dummies"] = dummies_of_ma
    design = assemble(values["cell"], values["device"], values["rows"], values["ports"],
                      values["supply"], values["ground"])
    design.params[DECLARATION] = {"supply": "VDD", "bulk_driven": [], "arrays": [list(a) for a in arrays]}
    return write(design, folder, values["cell"])


def test_nearest_gate_decides_in_both_orders(tmp_path):
    # MA1's own dummy lies nearer than MX's active finger, then MX's finger
    # nearer than MY's dummy.
    assert flagged(row_case(tmp_path / "dummy_nearer", 1)) == {}
    assert flagged(row_case(tmp_path / "finger_nearer", 0)) == {
        "dummies MA1 MB1 MB2 MA2": "the gate left of MA1 is an active finger of MX, and no gate right of MA2"}


@pytest.mark.parametrize("name, side", [("MA1", "left"), ("MA2", "right")])
def test_report_gives_the_nearest_and_farthest_dummy(tmp_path, name, side):
    gds = row_case(tmp_path, 1)
    move(gds, [end_dummy(looked_at(gds), name, side)], dx=-200 if side == "left" else 200)
    declared = read_declaration(declaration_path(gds))
    (finding,) = check_cell(gds, declared)[-1:]
    assert finding.passed
    assert finding.text == "in order and balanced, end dummies 0.800 to 1.000 um from the outer gates"


@pytest.mark.parametrize("past", [0, 5])
def test_dummy_reach(tmp_path, past):
    gds = row_case(tmp_path, 1)
    drawn = looked_at(gds)
    dummy = end_dummy(drawn, "MA1", "left")
    gap = outer_gate(drawn, "MA1", "left").left - dummy.right
    move(gds, [dummy], dx=-(DUMMY_REACH - gap + past))
    expected = {} if not past else {
        "dummies MA1 MB1 MB2 MA2": "the left dummy of MA1 is 1.005 um from its outer gate, past 1.000 um"}
    assert flagged(gds) == expected


def test_short_dummy_is_flagged(tmp_path):
    gds = row_case(tmp_path, 1)
    dummy = end_dummy(looked_at(gds), "MA2", "right")
    trim = boxes(kdb.Box(dummy.right - 5, dummy.bottom - 1000, dummy.right, dummy.top + 1000))
    edit(gds, "poly", lambda poly: poly - trim)
    assert flagged(gds) == {"dummies MA1 MB1 MB2 MA2": "the right dummy of MA2 is 0.995 um long, its outer gate 1.000 um"}


def test_narrow_dummy_is_flagged(tmp_path):
    gds = row_case(tmp_path, 1)
    dummy = end_dummy(looked_at(gds), "MA2", "right")
    strip = boxes(kdb.Box(dummy.left - 1000, dummy.top - 5, dummy.right + 1000, dummy.top))
    edit(gds, "diff", lambda diff: diff - (diff.interacting(boxes(dummy)) & strip))
    assert flagged(gds) == {"dummies MA1 MB1 MB2 MA2": "the right dummy of MA2 does not span its outer gate's width"}


def test_array_rows_in_one_drawn_row_are_flagged(tmp_path):
    gds = row_case(tmp_path, 1, arrays=([["MA1", "MB1"], ["MB2", "MA2"]],))
    assert flagged(gds) == {"dummies MA1 MB1 / MB2 MA2": "its rows 1 and 2 are drawn in one row"}


def test_array_of_one_device_is_flagged(tmp_path):
    gds = row_case(tmp_path, 1, arrays=(["MA1", "MA2"],))
    assert flagged(gds) == {"dummies MA1 MA2": "its parts all belong to one device, so nothing in it is matched"}


@pytest.mark.parametrize("name, dx, dy, past", [
    ("MB2", 4 * CENTROID_SLACK, 0, False),
    ("MB2", 4 * CENTROID_SLACK + 5, 0, True),
    ("MA1", -4 * CENTROID_SLACK - 5, 0, True),
    ("MB1", 0, 4 * CENTROID_SLACK, False),
    ("MB1", 0, -4 * CENTROID_SLACK - 5, True),
])
def test_balance_limit(tmp_path, name, dx, dy, past):
    gds = row_case(tmp_path, 1)
    move_part(gds, name, dx, dy)
    found = flagged(gds)
    if not past:
        assert found == {}
        return
    (item, text), = found.items()
    assert item == "dummies MA1 MB1 MB2 MA2"
    # The moved side's centre moves by half the shift and the array's by a quarter
    offset = (dx or dy) / 4
    across, up = (offset, 0) if dx else (0, offset)
    side = "MA1 MA2" if name.startswith("MA") else "MB1 MB2"
    assert f"the gates of {side} are centred {across:+.1f} nm across and {up:+.1f} nm up" in text
    assert text.endswith(f"past {CENTROID_SLACK} nm")


# ----------------------------------------------------------------------------
# The layout command
# ----------------------------------------------------------------------------

@pytest.fixture
def project(tmp_path, monkeypatch, drawn_cell):
    """A tree with the design point, whose comparator generator hands back the module's cell."""
    (tmp_path / "design").mkdir()
    shutil.copy(ROOT / "design" / "adsm.toml", tmp_path / "design" / "adsm.toml")
    shutil.copytree(ROOT / CELLS, tmp_path / CELLS)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setitem(cells.GENERATORS, CELL, lambda design, table: drawn_cell)
    return tmp_path


def test_layout_command_writes_and_checks(project, capsys):
    assert main(["layout", CELL]) == 0
    lines = capsys.readouterr().out.splitlines()
    written = [f"wrote build/gds/{CELL}{suffix}" for suffix in (".gds", ".groups.json", ".layout.txt")]
    assert [line for line in lines if line in written] == written
    folder = project / "build" / "gds"
    assert read_declaration(folder / f"{CELL}.groups.json").cell == CELL
    assert (folder / f"{CELL}.layout.txt").read_text().splitlines()[-1].startswith("verdict: PASS")
    assert not [path.name for path in folder.iterdir() if path.name.startswith(".")]


def test_layout_command_fails_on_a_planted_gds(project, planted, capsys):
    folder = project / "build" / "gds"
    folder.mkdir(parents=True)
    name = read_declaration(declaration_path(planted)).bulk_driven[0]
    ring = kdb.Region(ring_around(planted, name))
    edit(planted, "tap", lambda tap: tap - ring)
    shutil.copy(planted, folder / "planted.gds")
    shutil.copy(declaration_path(planted), folder / "planted.groups.json")

    assert main(["layout", CELL]) == 1
    captured = capsys.readouterr()
    (error,) = captured.err.splitlines()
    assert error == "nilwatt: error: ring and dummy check: planted is flagged, see build/gds/planted.layout.txt"
    assert captured.out.splitlines()[-2:] == [f"wrote build/gds/{CELL}.layout.txt", "wrote build/gds/planted.layout.txt"]
    assert (folder / f"{CELL}.layout.txt").read_text().splitlines()[-1].startswith("verdict: PASS")
    lines = (folder / "planted.layout.txt").read_text().splitlines()
    assert f"FLAG  ring {name}" in "\n".join(lines)
    assert lines[-1].startswith("verdict: FLAGGED, 1 of ")
