# ============================================================================
# test_layout_assemble.py    row placer and channel router
# ============================================================================

import tomllib
from itertools import combinations
from pathlib import Path

import numpy as np
import pytest

from nilwatt.layout import technology
from nilwatt.layout.assemble import AXIS, AssemblyError, Device, assemble
from nilwatt.layout.checks import DECLARATION, check_cell
from nilwatt.layout.declaration import declaration_path, read_declaration, write_declaration
from nilwatt.layout.gds import write_gds
from nilwatt.layout.primitives import MosGeometry

CASES = Path(__file__).parent / "cases" / "layout"


def case():
    return tomllib.loads((CASES / "layout_testcell.toml").read_text())


def build(values=None, **options):
    values = values or case()
    return assemble(values["cell"], values["device"], values["rows"], values["ports"],
                    values["supply"], values["ground"], **options)


@pytest.fixture(scope="module")
def testcell():
    return build()


# ----------------------------------------------------------------------------
# The test cell
# ----------------------------------------------------------------------------

def test_one_track_a_net_and_none_shared(testcell):
    tracks = [(rect.netname, np.sort(rect.xy, axis=0), rect.hextension, rect.vextension)
              for rect in testcell.rects.values() if list(rect.layer) == ["met3", "drawing"]]
    names = [net for net, *_ in tracks]
    assert len(names) == len(set(names))
    boxes = {net: xy + np.array([[-h, -v], [h, v]]) for net, xy, h, v in tracks}
    for (net_a, a), (net_b, b) in combinations(boxes.items(), 2):
        gap = max(a[0][1] - b[1][1], b[0][1] - a[1][1], a[0][0] - b[1][0], b[0][0] - a[1][0])
        assert gap >= technology.METAL.met3_space, f"tracks {net_a} and {net_b}"


def stubs_of(design):
    return [(rect.netname, np.sort(rect.xy, axis=0)) for rect in design.rects.values()
            if list(rect.layer) == ["met2", "drawing"]]


def test_stubs_of_two_nets_never_share_a_column_span(testcell):
    shared = 0
    for (net_a, a), (net_b, b) in combinations(stubs_of(testcell), 2):
        if a[0][0] != b[0][0]:
            continue
        if net_a == net_b:
            shared += 1
            continue
        assert a[1][1] + technology.METAL.met2_space <= b[0][1] or \
            b[1][1] + technology.METAL.met2_space <= a[0][1]
    assert shared, "no net joins two of its stubs in one column"


def test_tracks_span_only_their_stubs(testcell):
    extension = technology.TRACK_OVERRUN
    for net, drawn in testcell.params["routing"].items():
        columns = [stub["x"] for stub in drawn["stubs"]]
        assert drawn["track"]["x0"] == min(columns) - extension
        assert drawn["track"]["x1"] == max(columns) + extension


def test_tracks_that_do_not_meet_share_a_row(testcell):
    rows = [drawn["track"]["y"] for drawn in testcell.params["routing"].values()]
    assert len(set(rows)) < len(rows)


def test_devices_on_the_placement_grid(testcell):
    pitch = technology.PLACEMENT_PITCH
    devices = [i for i in testcell.virtual_instances.values() if i.cellname.endswith("01v8_lvt")]
    assert sorted(i.name for i in devices) == ["MN1", "MN2", "MN3", "MP1", "MP2", "MP3"]
    for instance in devices:
        assert instance.xy[0] % pitch[0] == 0 and instance.xy[1] % pitch[1] == 0


def test_ports_labelled_on_their_tracks(testcell, tmp_path):
    assert sorted(testcell.pins) == sorted(case()["ports"])
    assert all(list(pin.layer) == ["met3", "pin"] for pin in testcell.pins.values())
    write_gds(testcell, tmp_path / "layout_testcell.gds", "layout_testcell")


def test_wells_of_the_test_cell(testcell):
    shared = [rect for rect in testcell.rects.values() if list(rect.layer) == ["nwell", "drawing"]]
    assert [rect.netname for rect in shared] == ["VDD"]
    own = [e for e in testcell.virtual_instances["MP1"].native_elements.values()
           if list(e.layer) == ["nwell", "drawing"]]
    assert [e.netname for e in own] == ["WELL"]


# ----------------------------------------------------------------------------
# Axis, flipped rows and nets kept apart
# ----------------------------------------------------------------------------

def placed(design, name):
    return design.virtual_instances[name]


def test_rows_meet_on_the_axis():
    values = case()
    values["rows"] = [["MN3", "MN1", AXIS, "MN2"], ["MP2", AXIS, "MP3"], ["MP1"]]
    design = build(values)
    line = placed(design, "MN2").xy[0]
    assert placed(design, "MP3").xy[0] == line
    ring = placed(design, "MP1")
    centre = ring.xy[0] + ring.size[0] / 2
    assert abs(centre - line) <= technology.COLUMN_PITCH


@pytest.mark.parametrize("rows, words", [
    ([["MN1", AXIS, "MN2", AXIS, "MN3"], ["MP1", "MP2", "MP3"]], "marks the axis 2 times"),
    ([["MN1", "MN2", "MN3"], [AXIS], ["MP1", "MP2", "MP3"]], "empty"),
])
def test_axis_errors(rows, words):
    values = case()
    values["rows"] = rows
    with pytest.raises(AssemblyError, match=words):
        build(values)


def test_flipped_rows_hang_upside_down_and_connect():
    design = build(flip=[0, 1])
    for name in ("MN1", "MP2"):
        instance = placed(design, name)
        assert instance.transform == "MX"
        assert instance.pins["G"].xy[0][1] < instance.pins["S"].xy[0][1]
        assert instance.xy[1] % technology.PLACEMENT_PITCH[1] == 0
    assert placed(build(), "MN1").pins["G"].xy[0][1] > placed(build(), "MN1").pins["S"].xy[0][1]


def test_flipped_ring_encloses_its_well(tmp_path):
    design = build(flip=[1])
    design.params[DECLARATION] = {"supply": "VDD", "bulk_driven": ["MP1"], "arrays": []}
    gds = write_gds(design, tmp_path / "flipped.gds", "flipped")
    write_declaration(design, declaration_path(gds), "flipped")
    findings = check_cell(gds, read_declaration(declaration_path(gds)))
    assert [finding.item for finding in findings if finding.item.startswith("ring")] == ["ring MP1"]
    assert all(finding.passed for finding in findings)


def neighbours(design, net_a, net_b):
    """Where tracks or stubs of two nets run side by side, as a list of words."""
    found = []
    routing = design.params["routing"]
    a, b = routing[net_a]["track"], routing[net_b]["track"]
    reach = technology.TRACK_OVERRUN + technology.METAL.met3_space
    if abs(a["y"] - b["y"]) <= technology.TRACK_PITCH and a["x0"] < b["x1"] + reach and b["x0"] < a["x1"] + reach:
        found.append("tracks")
    for (one, x), (other, y) in combinations(stubs_of(design), 2):
        if {one, other} == {net_a, net_b} and abs(x[0][0] - y[0][0]) <= technology.COLUMN_PITCH \
                and x[0][1] < y[1][1] and y[0][1] < x[1][1]:
            found.append("columns")
    return found


def test_nets_kept_apart():
    assert set(neighbours(build(), "IN", "OUT")) == {"tracks", "columns"}
    design = build(apart=[("IN", "OUT")])
    assert neighbours(design, "IN", "OUT") == []


def test_nets_routed_first_take_the_nearest_columns():
    design = build(first=["OUT", "IN"])
    assert design.params["routing"]["OUT"]["track"]["x1"] - design.params["routing"]["OUT"]["track"]["x0"] \
        <= build().params["routing"]["OUT"]["track"]["x1"] - build().params["routing"]["OUT"]["track"]["x0"]


@pytest.mark.parametrize("options, words", [
    ({"apart": [("IN", "NOWHERE")]}, "NOWHERE, to be kept apart, is on no device"),
    ({"apart": [("IN", "IN")]}, "pairs of two"),
    ({"apart": [("IN", "OUT", "X")]}, "pairs of two"),
    ({"first": ["NOWHERE"]}, "NOWHERE, to be routed first, is on no device"),
    ({"first": ["IN", "IN"]}, "listed twice"),
    ({"flip": [2]}, "rows to flip \\['2'\\]"),
    ({"flip": [-1]}, "rows to flip \\['-1'\\]"),
])
def test_option_errors(options, words):
    with pytest.raises(AssemblyError, match=words):
        build(**options)


# ----------------------------------------------------------------------------
# Gate sides
# ----------------------------------------------------------------------------

def diffusion_bottoms(design):
    """{device: y of the source-side edge of its diffusion in the cell}."""
    found = {}
    for instance in design.virtual_instances.values():
        if not instance.cellname.endswith("01v8_lvt"):
            continue
        geometry = MosGeometry(instance.cellname.split("_")[0], instance.params)
        mirrored = -1 if instance.transform == "MX" else 1
        found[instance.name] = int(instance.xy[1]) + mirrored * geometry.diff_bottom
    return found


@pytest.mark.parametrize("flip", [(), (0, 1)])
def test_mixed_gate_sides_share_the_diffusion_height(flip):
    values = changed("MN2", gate_side="source")
    for device in values["device"]:
        if device["name"] == "MP1":
            device["gate_side"] = "source"
        if device["name"] == "MN3":
            device["w"] = 0.42
    design = build(values, flip=flip)
    instances = design.virtual_instances
    assert instances["MN2"].params["gate_side"] == "source"
    assert instances["MN1"].params["gate_side"] == "drain"
    assert instances["MN1"].params["source_gate_strap"] is True
    assert instances["MP1"].params["gate_side"] == "source"
    assert instances["MP2"].params["source_gate_strap"] is True
    bottoms = diffusion_bottoms(design)
    assert bottoms["MN1"] == bottoms["MN2"] == bottoms["MN3"]
    assert bottoms["MP2"] == bottoms["MP3"]


def test_rows_of_one_gate_side_keep_no_spare_level():
    values = changed("MN1", gate_side="source")
    design = build(values)
    assert design.virtual_instances["MN2"].params["source_gate_strap"] is True
    assert design.virtual_instances["MP2"].params["source_gate_strap"] is False
    assert "SPARE" not in MosGeometry("pfet", design.virtual_instances["MP2"].params).level


def test_source_side_gates_keep_the_cell_routable(tmp_path):
    values = case()
    for device in values["device"]:
        device["gate_side"] = "source"
    design = build(values)
    assert sorted(design.pins) == sorted(values["ports"])
    write_gds(design, tmp_path / "source_side.gds", "source_side")


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

def changed(name, **values):
    changed_case = case()
    for device in changed_case["device"]:
        if device["name"] == name:
            device.update(values)
    return changed_case


@pytest.mark.parametrize("values, words", [
    (changed("MN1", b="IREF"), "bulk is the substrate"),
    (changed("MP2", b="SRC"), "holds bulk nets"),
    (changed("MN2", ring=True), "belong to pfets"),
    (changed("MN3", kind="nokit_fet"), "unknown device kind"),
    (changed("MN3", colour="red"), "unknown keys"),
    (changed("MN3", w=0.415), "MN3: w 0.415 um is below"),
    (changed("MN3", gate_side="gate"), "MN3: gate_side must be 'drain' or 'source'"),
])
def test_device_errors(values, words):
    with pytest.raises(AssemblyError, match=words):
        build(values)


@pytest.mark.parametrize("rows, words", [
    ([["MN1", "MN2"], ["MP1", "MP2", "MP3"]], "in no row"),
    ([["MN1", "MN2", "MN3", "MN9"], ["MP1", "MP2", "MP3"]], "unknown devices"),
    ([["MN1", "MN2", "MN3", "MN1"], ["MP1", "MP2", "MP3"]], "placed twice"),
    ([["MN1", "MN2", "MN3", "MP1"], ["MP2", "MP3"]], "mixes nfets and pfets"),
    ([["MN1", "MN2", "MN3"], [], ["MP1", "MP2", "MP3"]], "empty"),
])
def test_placement_errors(rows, words):
    values = case()
    values["rows"] = rows
    with pytest.raises(AssemblyError, match=words):
        build(values)


def test_port_on_no_device():
    values = case()
    values["ports"] = values["ports"] + ["NOWHERE"]
    with pytest.raises(AssemblyError, match="NOWHERE"):
        build(values)


def test_ground_on_no_device():
    values = case()
    values["ground"] = "GND"
    with pytest.raises(AssemblyError):
        build(values)


def test_devices_named_twice():
    values = case()
    values["device"].append(dict(values["device"][0]))
    with pytest.raises(AssemblyError, match="named twice"):
        build(values)


def test_device_objects_accepted():
    values = case()
    devices = [Device(**device) for device in values["device"]]
    design = assemble(values["cell"], devices, values["rows"], values["ports"], "VDD", "VSS")
    assert "MP1" in design.virtual_instances
