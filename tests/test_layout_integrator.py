# ============================================================================
# test_layout_integrator.py    integrator generator: arrays and declaration
# ============================================================================

from pathlib import Path

import pytest

from nilwatt.design import CELLS, load_cell, load_design
from nilwatt.layout import integrator as integrator_layout
from nilwatt.layout.cells import GENERATORS
from nilwatt.layout.declaration import from_design
from nilwatt.layout.parts import common_centroid
from nilwatt.layout.wells import wells

ROOT = Path(__file__).parents[1]

@pytest.fixture(scope="module")
def table():
    return load_design(ROOT / "design" / "adsm.toml")


@pytest.fixture(scope="module")
def cell_table():
    return load_cell(ROOT / CELLS / "adsm_integrator.toml")


@pytest.fixture(scope="module")
def drawn(table, cell_table):
    return integrator_layout.integrator(table, cell_table)


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def test_registered():
    assert GENERATORS["adsm_integrator"] is integrator_layout.integrator


def test_every_matched_group_is_an_array(cell_table):
    groups = {tuple(sorted(members)) for members in cell_table["matched"].values()}
    arrays = {tuple(sorted(members)) for members, _ in integrator_layout.ARRAYS.values()}
    assert arrays == groups


@pytest.mark.parametrize("array", sorted(integrator_layout.ARRAYS))
def test_design_point_shares_out_each_array(table, cell_table, array):
    members, rows = integrator_layout.ARRAYS[array]
    sizes = table["integrator"]["sizes"]
    size_of = {row["name"]: row["size"] for row in cell_table["devices"]}
    devices = [(name, [f"{name}_{index}" for index in range(sizes[size_of[name]].get("parts", 1))])
               for name in members]
    drawn = common_centroid(devices, rows)
    assert len(drawn) == rows


# ----------------------------------------------------------------------------
# Drawn cell
# ----------------------------------------------------------------------------

def test_declaration_covers_every_array_and_ring(drawn, cell_table):
    declared = from_design(drawn, "adsm_integrator")
    assert len(declared["arrays"]) == len(integrator_layout.ARRAYS)
    ringed = {row["name"] for row in cell_table["devices"] if row["kind"] == "pfet" and row["bulk"] != "VDD"}
    assert {name.split("_")[0] for name in declared["bulk_driven"]} == ringed


def test_dummies_on_the_gate_net_are_not_active_gates(drawn):
    declared = from_design(drawn, "adsm_integrator")
    for name in ("M10_1", "MPZY_1"):
        fingers = drawn.virtual_instances[name].params["nf"]
        assert len(declared["parts"][name]["gates"]) == fingers


def test_wells_of_inner_nets_left_out(drawn):
    assert sorted(wells(drawn)) == ["INN", "INP", "OUTN", "OUTP"]


def test_outputs_and_drains_apart(drawn):
    routing = drawn.params["routing"]
    for a, b in integrator_layout.APART:
        first, second = routing[a]["track"], routing[b]["track"]
        if first["x0"] < second["x1"] and second["x0"] < first["x1"]:
            assert abs(first["y"] - second["y"]) > 700
