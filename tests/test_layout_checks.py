# ============================================================================
# test_layout_checks.py    ring and dummy check on the comparator and copies
# ============================================================================

import copy
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest
from laygo2.object.physical import Rect

from nilwatt.cli import main
from nilwatt.design import CELLS, load_cell, load_design
from nilwatt.layout import cells
from nilwatt.layout.comparator import comparator
from nilwatt.layout.assemble import assemble
from nilwatt.layout.checks import (CENTROID_SLACK, DECLARATION, DUMMY_REACH, LayoutCheckError,
                                   check_cell, check_layouts, declaration)

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "layout"
M15 = [["M15A_1", "M15B_1"], ["M15B_2", "M15A_2"]]
M16 = [["M16A_1", "M16B_1"], ["M16B_2", "M16A_2"]]
PARTS = [name for array in (M15, M16) for row in array for name in row]


@pytest.fixture(scope="module")
def drawn():
    return comparator(load_design(ROOT / "design" / "adsm.toml"), load_cell(ROOT / CELLS / "adsm_comparator.toml"))


@pytest.fixture
def planted(drawn):
    return copy.deepcopy(drawn)


@pytest.fixture
def redeclared(drawn):
    """The drawn cell with a declaration of its own; the shapes are shared."""
    cell = copy.copy(drawn)
    cell.params = copy.deepcopy(drawn.params)
    return cell


def flagged(design):
    return {finding.item: finding.text for finding in check_cell(design, *declaration(design))
            if not finding.passed}


def array_item(rows):
    return "dummies " + " / ".join(" ".join(row) for row in rows)


# ----------------------------------------------------------------------------
# Planting helpers
# ----------------------------------------------------------------------------

def elements(design, owner, layer, net=None):
    instance = design.virtual_instances[owner]
    return {key: rect for key, rect in instance.native_elements.items()
            if rect.layer[0] == layer and (net is None or rect.netname == net)}


def remove(design, name):
    del design.elements[name], design.virtual_instances[name]


def ring_around(design, name):
    (x0, y0), (x1, y1) = np.sort(design.virtual_instances[name].bbox, axis=0)
    for key, instance in design.virtual_instances.items():
        if instance.cellname == "guard_ring":
            (a0, b0), (a1, b1) = np.sort(instance.bbox, axis=0)
            if a0 <= x0 and b0 <= y0 and x1 <= a1 and y1 <= b1:
                return key
    raise AssertionError(f"no ring around {name}")


def end_dummy(design, name, side):
    """Keys of the poly and diffusion of one end dummy of a part."""
    well = design.virtual_instances[name].params["b"]
    pick = min if side == "left" else max
    poly = pick(elements(design, name, "poly", well).items(), key=lambda item: item[1].xy[0][0])
    diffusion = pick(elements(design, name, "diff", well).items(), key=lambda item: item[1].xy[0][0])
    return poly, diffusion


def shift(rect, dx=0, dy=0):
    rect.xy = np.asarray(rect.xy) + np.array([dx, dy])


def outer_gap(design, name):
    """Edge-to-edge distance from the left dummy of a part to its first gate."""
    (_, poly), _ = end_dummy(design, name, "left")
    gate = design.virtual_instances[name].params["g"]
    first = min(rect.xy[0][0] for rect in elements(design, name, "poly", gate).values())
    return int(first - poly.xy[1][0])


# ----------------------------------------------------------------------------
# The comparator
# ----------------------------------------------------------------------------

def test_comparator_passes(drawn):
    findings = check_cell(drawn, *declaration(drawn))
    assert all(finding.passed for finding in findings)
    assert sorted(finding.item for finding in findings) == sorted(
        [f"ring {name}" for name in PARTS] + [array_item(M15), array_item(M16)])


def test_report_of_the_comparator(drawn, tmp_path):
    (path,) = check_layouts({"adsm_comparator": drawn}, tmp_path)
    assert path == tmp_path / "adsm_comparator.layout.txt"
    text = path.read_text()
    assert text.splitlines()[0] == "adsm_comparator ring and dummy check, written by nilwatt layout"
    assert text.endswith("verdict: PASS, all 10 items pass\n")


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

def test_removed_ring_is_flagged(planted):
    remove(planted, ring_around(planted, "M15B_1"))
    assert flagged(planted) == {"ring M15B_1": "no closed p+ ring encloses its n-well"}


def test_ring_open_by_one_grid_step_is_flagged(planted):
    ring = planted.virtual_instances[ring_around(planted, "M16A_2")]
    left_side = min((rect for rect in ring.native_elements.values() if rect.layer[0] == "tap"),
                    key=lambda rect: (rect.xy[1][0], -rect.xy[1][1]))
    left_side.xy = np.asarray(left_side.xy) - np.array([[0, 0], [0, 5]])
    assert flagged(planted) == {"ring M16A_2": "no closed p+ ring encloses its n-well"}


def test_ring_without_contacts_is_flagged(planted):
    ring = planted.virtual_instances[ring_around(planted, "M15A_1")]
    for key in [key for key, rect in ring.native_elements.items() if rect.layer[0] == "licon1"]:
        del ring.native_elements[key]
    assert flagged(planted) == {"ring M15A_1": "the p+ ring around its n-well has no contact"}


def test_shared_well_is_flagged(planted):
    (x0, y0), (x1, y1) = np.sort(planted.virtual_instances["M15A_1"].bbox, axis=0)
    (u0, _), _ = np.sort(planted.virtual_instances["M15B_1"].bbox, axis=0)
    planted.append(Rect(xy=[[x1 - 1000, y0 + 1000], [u0 + 1000, y1 - 1000]], layer=["nwell", "drawing"],
                        netname="INN", name="bridge"))
    found = flagged(planted)
    assert found["ring M15A_1"] == "its n-well also holds M15B_1"
    assert found["ring M15B_1"] == "its n-well also holds M15A_1"


def test_undeclared_bulk_driven_pfet_is_flagged(redeclared):
    redeclared.params[DECLARATION]["bulk_driven"].remove("M16B_2")
    assert flagged(redeclared) == {"ring M16B_2": "its well is INP, not VDD, but it is not declared bulk-driven"}


# ----------------------------------------------------------------------------
# End dummies
# ----------------------------------------------------------------------------

def test_removed_end_dummy_is_flagged(planted):
    (poly, _), _ = end_dummy(planted, "M15A_1", "left")
    del planted.virtual_instances["M15A_1"].native_elements[poly]
    assert flagged(planted) == {array_item(M15): "row 1: no gate left of M15A_1"}


def test_removed_right_end_dummy_is_flagged(planted):
    (poly, _), _ = end_dummy(planted, "M16A_2", "right")
    del planted.virtual_instances["M16A_2"].native_elements[poly]
    assert flagged(planted) == {array_item(M16): "row 2: no gate right of M16A_2"}


@pytest.mark.parametrize("past", [0, 5])
def test_dummy_reach(planted, past):
    move = DUMMY_REACH - outer_gap(planted, "M16A_1") + past
    (_, poly), (_, diffusion) = end_dummy(planted, "M16A_1", "left")
    shift(poly, dx=-move)
    shift(diffusion, dx=-move)
    assert outer_gap(planted, "M16A_1") == DUMMY_REACH + past
    expected = {} if not past else {
        array_item(M16): "row 1: the left dummy is 1.005 um from the outer gate, past 1.000 um"}
    assert flagged(planted) == expected


@pytest.mark.parametrize("name, side", [("M16A_1", "left"), ("M16A_2", "right")])
def test_report_gives_the_nearest_and_farthest_dummy(planted, name, side):
    (_, poly), (_, diffusion) = end_dummy(planted, name, side)
    move = -200 if side == "left" else 200
    shift(poly, dx=move)
    shift(diffusion, dx=move)
    (finding,) = [f for f in check_cell(planted, *declaration(planted)) if f.item == array_item(M16)]
    assert finding.passed
    assert finding.text == "in order and balanced, end dummies 0.800 to 1.000 um from the outer gates"


def test_part_without_nets_cannot_be_checked(redeclared):
    redeclared.virtual_instances = dict(redeclared.virtual_instances)
    instance = copy.copy(redeclared.virtual_instances["M15B_2"])
    instance.params = {key: value for key, value in instance.params.items() if key != "s"}
    redeclared.virtual_instances["M15B_2"] = instance
    with pytest.raises(LayoutCheckError, match="M15B_2 does not name the nets of its four terminals"):
        check_cell(redeclared, *declaration(redeclared))


def test_short_dummy_is_flagged(planted):
    (_, poly), _ = end_dummy(planted, "M15A_2", "right")
    poly.xy = np.asarray(poly.xy) - np.array([[0, 0], [5, 0]])
    assert flagged(planted) == {array_item(M15): "row 2: the right dummy is 5.995 um long, the outer gate 6.000 um"}


def test_narrow_dummy_is_flagged(planted):
    _, (_, diffusion) = end_dummy(planted, "M15A_2", "right")
    diffusion.xy = np.asarray(diffusion.xy) - np.array([[0, 0], [0, 5]])
    assert flagged(planted) == {array_item(M15): "row 2: the right dummy does not span the outer gate's width"}


def test_dummy_wired_as_a_finger_is_flagged(planted):
    (_, poly), _ = end_dummy(planted, "M16A_1", "left")
    poly.netname = "GA"
    assert flagged(planted) == {array_item(M16): "row 1: no gate left of M16A_1"}


def row_case(dummies_of_ma, arrays=(("MA1", "MB1", "MB2", "MA2"),)):
    values = tomllib.loads((CASES / "check_row.toml").read_text())
    for device in values["device"]:
        if device["name"].startswith("MA"):
            device["dummies"] = dummies_of_ma
    design = assemble(values["cell"], values["device"], values["rows"], values["ports"],
                      values["supply"], values["ground"])
    design.params[DECLARATION] = {"supply": "VDD", "bulk_driven": [], "arrays": [list(a) for a in arrays]}
    return design


def test_nearest_gate_decides_in_both_orders():
    assert flagged(row_case(1)) == {}
    assert flagged(row_case(0)) == {"dummies MA1 MB1 MB2 MA2": "the gate left of MA1 is an active finger of MX, "
                                                               "and no gate right of MA2"}


def test_parts_out_of_declared_order_are_flagged(redeclared):
    redeclared.params[DECLARATION]["arrays"][0] = [["M15B_1", "M15A_1"], ["M15B_2", "M15A_2"]]
    assert flagged(redeclared) == {
        "dummies M15B_1 M15A_1 / M15B_2 M15A_2": "row 1: its parts are drawn in the order M15A_1 M15B_1"}


def test_array_across_rows_is_flagged(redeclared):
    redeclared.params[DECLARATION]["arrays"].append(["M15A_1", "M16A_1"])
    assert flagged(redeclared) == {"dummies M15A_1 M16A_1": "its parts are not in one row"}


def test_array_rows_in_one_drawn_row_are_flagged():
    design = row_case(1, arrays=([["MA1", "MB1"], ["MB2", "MA2"]],))
    assert flagged(design) == {"dummies MA1 MB1 / MB2 MA2": "its rows 1 and 2 are drawn in one row"}


def test_array_of_one_device_is_flagged(redeclared):
    redeclared.params[DECLARATION]["arrays"].append([["M15A_1"], ["M15A_2"]])
    assert flagged(redeclared) == {
        "dummies M15A_1 / M15A_2": "its parts all belong to one device, so nothing in it is matched"}


# ----------------------------------------------------------------------------
# Balance of the array about its centre
# ----------------------------------------------------------------------------

def shift_part(design, name, dx=0, dy=0):
    instance = design.virtual_instances[name]
    instance.xy = np.asarray(instance.xy) + np.array([dx, dy])


@pytest.mark.parametrize("name, dx, dy, past", [
    ("M15A_2", 4 * CENTROID_SLACK, 0, False),
    ("M15A_2", 4 * CENTROID_SLACK + 5, 0, True),
    ("M15B_1", -4 * CENTROID_SLACK - 5, 0, True),
    ("M16A_1", 0, 4 * CENTROID_SLACK, False),
    ("M16A_1", 0, -4 * CENTROID_SLACK - 5, True),
])
def test_balance_limit(planted, name, dx, dy, past):
    shift_part(planted, name, dx, dy)
    found = flagged(planted)
    if not past:
        assert found == {}
        return
    array = M15 if name.startswith("M15") else M16
    (item, text), = found.items()
    assert item == array_item(array)
    # The moved side's centre moves by half the shift and the array's by a quarter
    offset = (dx or dy) / 4
    across, up = (offset, 0) if dx else (0, offset)
    side = " ".join(part for row in array for part in row if part[3] == name[3])
    assert f"the gates of {side} are centred {across:+.1f} nm across and {up:+.1f} nm up" in text
    assert text.endswith(f"past {CENTROID_SLACK} nm")


def test_balanced_single_row_passes():
    assert flagged(row_case(1)) == {}
    design = row_case(1)
    shift_part(design, "MB2", dx=4 * CENTROID_SLACK + 5)
    assert set(flagged(design)) == {"dummies MA1 MB1 MB2 MA2"}


# ----------------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------------

def declared(**changes):
    values = {"supply": "VDD", "bulk_driven": list(PARTS), "arrays": copy.deepcopy([M15, M16])}
    values.update(changes)
    return values


@pytest.mark.parametrize("value, words", [
    (None, "declares no bulk-driven devices"),
    ({"supply": "VDD", "bulk_driven": []}, "must hold supply, bulk_driven and arrays"),
    (declared(supply=""), "the supply must be a net name"),
    (declared(bulk_driven="M15A_1"), "bulk_driven must be a list"),
    (declared(bulk_driven=["M15A_1", "M15A_1"]), "names a device twice"),
    (declared(bulk_driven=["M99"]), "M99 is not drawn"),
    (declared(bulk_driven=list(PARTS) + ["MIB"]), "MIB is a nfet_01v8_lvt, not a pfet"),
    (declared(arrays="M15A_1 M15B_1"), "arrays must be a list"),
    (declared(arrays=[["M15A_1"]]), "at least two parts"),
    (declared(arrays=[[["M15A_1", "M15B_1"], []]]), "a part in every row"),
    (declared(arrays=[[["M15A_1", "M15B_1"], "M15B_2"]]), "a matched array must be a list"),
    (declared(arrays=[[["M15A_1", "M15B_1"], ["M15A_1", "M15B_2"]]]), "names a device twice"),
    (declared(arrays=[["M15A_1", "M99"]]), "M99 is not drawn"),
])
def test_garbled_declaration_fails(redeclared, tmp_path, value, words):
    redeclared.params[DECLARATION] = value
    with pytest.raises(LayoutCheckError, match=words):
        check_layouts({"adsm_comparator": redeclared}, tmp_path)
    text = (tmp_path / "adsm_comparator.layout.txt").read_text()
    assert "not run:" in text and text.endswith("verdict: NOT RUN\n")


@pytest.mark.parametrize("value", [None, "build/gds/adsm_comparator.gds", 42])
def test_not_a_drawn_cell_fails(value, tmp_path):
    with pytest.raises(LayoutCheckError, match="could not be checked"):
        check_layouts({"adsm_comparator": value}, tmp_path)


def test_empty_cell_fails(drawn):
    empty = copy.deepcopy(drawn)
    for name in list(empty.elements):
        del empty.elements[name]
    empty.virtual_instances.clear()
    empty.rects.clear()
    empty.pins.clear()
    with pytest.raises(LayoutCheckError, match="no drawn shapes"):
        check_cell(empty, *declaration(empty))


def test_flagged_report_then_failure(planted, tmp_path):
    remove(planted, ring_around(planted, "M16B_1"))
    with pytest.raises(LayoutCheckError, match="adsm_comparator is flagged"):
        check_layouts({"adsm_comparator": planted}, tmp_path)
    lines = (tmp_path / "adsm_comparator.layout.txt").read_text().splitlines()
    assert "FLAG  ring M16B_1" in "\n".join(lines)
    assert lines[-1] == "verdict: FLAGGED, 1 of 10 items flagged"


# ----------------------------------------------------------------------------
# The layout command
# ----------------------------------------------------------------------------

def test_layout_command_fails_on_a_flagged_cell(drawn, tmp_path, monkeypatch, capsys):
    (tmp_path / "design").mkdir()
    shutil.copy(ROOT / "design" / "adsm.toml", tmp_path / "design" / "adsm.toml")
    shutil.copytree(ROOT / CELLS, tmp_path / CELLS)
    monkeypatch.chdir(tmp_path)

    def without_ring(design, table):
        copied = copy.deepcopy(drawn)
        remove(copied, ring_around(copied, "M15A_2"))
        return copied

    monkeypatch.setitem(cells.GENERATORS, "adsm_comparator", without_ring)
    assert main(["layout", "adsm_comparator"]) == 1
    assert "ring and dummy check: adsm_comparator is flagged" in capsys.readouterr().err
    assert "FLAG  ring M15A_2" in (tmp_path / "build" / "gds" / "adsm_comparator.layout.txt").read_text()
    assert not (tmp_path / "build" / "gds" / "adsm_comparator.gds").exists()
