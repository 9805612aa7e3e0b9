# ============================================================================
# test_layout_cells.py    comparator generator: placement and refused tables
# ============================================================================

import copy
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from nilwatt.design import CELLS, load_cell, load_design
from nilwatt.layout import parts
from nilwatt.layout.assemble import AXIS
from nilwatt.layout import comparator as comparator_layout
from nilwatt.layout.comparator import comparator
from nilwatt.layout.checks import DECLARATION
from nilwatt.layout.gds import write_gds
from nilwatt.layout.primitives import MosGeometry
from nilwatt.layout.technology import COLUMN_PITCH, TRACK_PITCH, LayoutError, gds_layer

ROOT = Path(__file__).parents[1]
TRANSISTORS = ("nfet_01v8_lvt", "pfet_01v8_lvt")


@pytest.fixture(scope="module")
def table():
    return load_design(ROOT / "design" / "adsm.toml")


@pytest.fixture(scope="module")
def cell_table():
    return load_cell(ROOT / CELLS / "adsm_comparator.toml")


@pytest.fixture(scope="module")
def drawn(table, cell_table):
    return comparator(table, cell_table)


def devices(design):
    return {name: instance for name, instance in design.virtual_instances.items()
            if instance.cellname in TRANSISTORS}


# ----------------------------------------------------------------------------
# Device list
# ----------------------------------------------------------------------------

def test_logic_devices_at_one_micron(drawn):
    for name in ("MNA", "MPA", "MNB", "MPB"):
        assert float(devices(drawn)[name].params["l"]) >= 1.0


# ----------------------------------------------------------------------------
# Arrangement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("side_a, side_b", [("M16A", "M16B")])
def test_pairs_a_b_over_b_a(drawn, side_a, side_b):
    placed = devices(drawn)
    rows = [[f"{side_a}_1", f"{side_b}_1"], [f"{side_b}_2", f"{side_a}_2"]]
    for row in rows:
        assert placed[row[0]].xy[0] < placed[row[1]].xy[0]
        assert placed[row[0]].xy[1] == placed[row[1]].xy[1]
    assert placed[rows[0][0]].xy[1] < placed[rows[1][0]].xy[1]
    assert [placed[name].xy[0] for name in rows[0]] == [placed[name].xy[0] for name in rows[1]]
    assert rows in drawn.params[DECLARATION]["arrays"]


def test_every_matched_array_declared_as_placed(drawn, table, cell_table):
    placed = devices(drawn)
    declared = drawn.params[DECLARATION]["arrays"]
    assert len(declared) == len(comparator_layout.ARRAYS)
    for rows in declared:
        heights = [{placed[name].xy[1] for name in row} for row in rows]
        assert all(len(height) == 1 for height in heights)
        assert len({next(iter(height)) for height in heights}) == len(rows)
    load = [rows for rows in declared if "M22A_1" in rows[0]]
    assert load == [parts.common_centroid([(name, [f"{name}_{index}" for index in range(1, 5)])
                                           for name in ("M22A", "M22B", "M23A", "M23B")], 4)]


def centres(rows):
    """{device: (x, y)} of each device's parts in an array of single-letter devices and a digit."""
    found = {}
    for y, row in enumerate(rows):
        for x, name in enumerate(row):
            found.setdefault(name[0], []).append((x, y))
    return {device: tuple(sum(axis) / len(places) for axis in zip(*places)) for device, places in found.items()}


@pytest.mark.parametrize("devices, rows", [
    ([("A", ["A1", "A2"]), ("B", ["B1", "B2"])], 1),
    ([("A", ["A1", "A2"]), ("B", ["B1", "B2"])], 2),
    ([("A", ["A1", "A2", "A3", "A4"]), ("B", ["B1", "B2", "B3", "B4"]), ("C", ["C1", "C2", "C3", "C4"])], 2),
    ([("A", list("abcd")), ("B", list("efgh")), ("C", list("ijkl")), ("D", list("mnop"))], 4),
])
def test_common_centroid_puts_every_device_on_the_centre(devices, rows):
    drawn = parts.common_centroid(devices, rows)
    assert len(drawn) == rows and len({len(row) for row in drawn}) == 1
    assert sorted(name for row in drawn for name in row) == sorted(name for _, names in devices for name in names)
    centre = ((len(drawn[0]) - 1) / 2, (rows - 1) / 2)
    named = [[next(device for device, names in devices if name in names) + name for name in row] for row in drawn]
    assert set(centres(named).values()) == {centre}


def test_common_centroid_turns_and_middle_part():
    assert parts.common_centroid([("A", ["A1", "A2"]), ("B", ["B1", "B2"])]) == [["A1", "B1", "B2", "A2"]]
    assert parts.common_centroid([("K", ["K1", "K2"]), ("L", ["L1", "L2"]), ("I", ["I1"])]) == [
        ["K1", "L1", "I1", "L2", "K2"]]


@pytest.mark.parametrize("devices, rows, words", [
    ([("A", ["A1"]), ("B", ["B1"])], 1, "do not share out evenly"),
    ([("A", ["A1", "A2"]), ("B", ["B1", "B2", "B3"])], 2, "do not share out evenly"),
    ([("A", ["A1", "A2"]), ("B", ["B1", "B2"])], 3, "one row or an even number"),
    ([("A", ["A1", "A2"])], 1, "two devices or more"),
])
def test_common_centroid_refuses(devices, rows, words):
    with pytest.raises(LayoutError, match=words):
        parts.common_centroid(devices, rows)


def test_dummy_border_around_an_array():
    bordered = parts.dummy_border([["A1", "B1"], ["B2", "A2"]], lambda index: f"D{index}")
    assert bordered == [["D0", "D1", "D2", "D3"], ["D4", "A1", "B1", "D5"], ["D6", "B2", "A2", "D7"],
                        ["D8", "D9", "D10", "D11"]]
    with pytest.raises(LayoutError, match="parts in every row"):
        parts.dummy_border([["A1"], []], str)


# OA and OB reach the outer parts of the pull-up array, so they run longer
SPANS = {"DA": 40000, "DB": 40000, "OA": 70000, "OB": 70000, "OUTP": 25000, "OUTN": 25000}


def test_load_nodes_short_and_apart(drawn):
    routing = drawn.params["routing"]
    for net, longest in SPANS.items():
        track = routing[net]["track"]
        assert track["x1"] - track["x0"] < longest, f"the {net} track runs {track['x1'] - track['x0']} nm"
    da, db = routing["DA"]["track"], routing["DB"]["track"]
    if da["x0"] < db["x1"] and db["x0"] < da["x1"]:
        assert abs(da["y"] - db["y"]) > TRACK_PITCH


def test_mirrored_sides_get_mirrored_tracks(drawn):
    # The other nets come from common-centroid arrays, whose sides differ in
    # span by design, so only the inverters' outputs are held here.
    routing = drawn.params["routing"]
    for side_a, side_b in (("OUTN", "OUTP"),):
        a, b = routing[side_a]["track"], routing[side_b]["track"]
        assert abs((a["x1"] - a["x0"]) - (b["x1"] - b["x0"])) <= 2 * COLUMN_PITCH, (side_a, side_b)


def test_every_gate_on_the_source_side(drawn):
    sides = {name: instance.params["gate_side"] for name, instance in devices(drawn).items()}
    assert set(sides.values()) == {"source"}
    assert {"M15A_1", "M15B_2", "M16A_1", "M16B_2", "MUA_1", "MUB_2"} <= set(sides)


@pytest.mark.parametrize("part", ["M15A_1", "M15B_2", "M16A_2", "M16B_1", "MUA_1", "MUB_2"])
def test_long_gates_clear_of_their_drain_strap(drawn, part):
    instance = devices(drawn)[part]
    shapes = instance.native_elements.values()
    drains = [np.sort(np.asarray(r.xy), axis=0) for r in shapes
              if list(r.layer) == ["met1", "drawing"] and r.netname == instance.params["d"]]
    gates = [np.sort(np.asarray(r.xy), axis=0) for r in shapes
             if list(r.layer) == ["poly", "drawing"] and r.netname == instance.params["g"]]
    assert drains and gates
    for gate in gates:
        for drain in drains:
            assert gate[1][1] < drain[0][1] or drain[1][1] < gate[0][1] or \
                gate[1][0] <= drain[0][0] or drain[1][0] <= gate[0][0]


def test_unringed_rows_start_their_diffusion_at_one_height(drawn, table, cell_table):
    rows = {}
    for name, instance in devices(drawn).items():
        if instance.params.get("well") == "own":
            continue
        geometry = MosGeometry(instance.cellname.split("_")[0], instance.params)
        mirrored = -1 if instance.transform == "MX" else 1
        edge = instance.xy[1] + mirrored * geometry.diff_bottom
        rows.setdefault(int(instance.xy[1]), set()).add(int(edge))
    placed = devices(drawn)
    _, planned, _ = comparator_layout.plan(table, cell_table)
    assert len(rows) == sum(1 for row in planned
                            if any(placed[name].params.get("well") != "own"
                                   for name in row if name != AXIS))
    assert all(len(edges) == 1 for edges in rows.values())


def test_bulk_driven_parts_declared_with_rings_and_dummies(drawn, table, cell_table):
    sizes = table["comparator"]["sizes"]
    wells_off_supply = sorted(part for row in cell_table["devices"] if row["kind"] == "pfet" and row["bulk"] != "VDD"
                              for part in parts.part_names(row["name"], sizes[row["size"]].get("parts", 1)))
    assert sorted(drawn.params[DECLARATION]["bulk_driven"]) == wells_off_supply
    rings = [instance for instance in drawn.virtual_instances.values() if instance.cellname == "guard_ring"]
    assert len(rings) == len(wells_off_supply)
    for name in wells_off_supply:
        assert devices(drawn)[name].params["dummies"] == 1


def test_other_pfets_share_the_supply_well(drawn):
    wells = [rect for rect in drawn.rects.values() if list(rect.layer) == ["nwell", "drawing"]]
    assert wells and {rect.netname for rect in wells} == {"VDD"}


# ----------------------------------------------------------------------------
# Refused tables
# ----------------------------------------------------------------------------

def test_missing_size_is_refused(table, cell_table):
    changed = copy.deepcopy(table)
    del changed["comparator"]["sizes"]["m23"]
    with pytest.raises(LayoutError, match="no comparator size m23"):
        comparator(changed, cell_table)


def test_missing_sizes_table_is_refused(cell_table):
    with pytest.raises(LayoutError, match="no \\[comparator.sizes\\]"):
        comparator({"point": {"ib_na": 5.0}}, cell_table)


@pytest.mark.parametrize("parts, words", [(3, "do not share out evenly"), (0, "parts = 0"), ("two", "parts = 'two'")])
def test_pair_parts_refused(table, cell_table, parts, words):
    changed = copy.deepcopy(table)
    changed["comparator"]["sizes"]["m15"]["parts"] = parts
    with pytest.raises(LayoutError, match=words):
        comparator(changed, cell_table)


# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

def test_writes_gds_with_every_port_labelled(drawn, cell_table, tmp_path):
    path = write_gds(drawn, tmp_path / "adsm_comparator.gds", "adsm_comparator")
    layout = kdb.Layout()
    layout.read(str(path))
    (top,) = layout.top_cells()
    assert top.name == "adsm_comparator"
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add((info.layer, info.datatype, shape.text.string))
    label_layer = gds_layer(("met3", "label"))
    assert labels == {(*label_layer, port) for port in cell_table["ports"]}
    box = top.bbox()
    assert box.width() > 0 and box.height() > 0
