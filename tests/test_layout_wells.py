# ============================================================================
# test_layout_wells.py    input wells, their view and their junction leakage
# ============================================================================

import math
import os
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect

from nilwatt import kit as kits
from nilwatt.design import load_cell
from nilwatt.layout.assemble import assemble
from nilwatt.layout.checks import DECLARATION
from nilwatt.layout.gds import design_shapes
from nilwatt.layout.wells import (FIRST_LINE, Well, WellError, read_wells, wells, wells_text, write_well_views,
                                  write_wells)
from nilwatt.netlist.render import RenderError, render_all
from nilwatt.spice import Job, run

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VIEW  = ROOT / "design" / "cells" / "adsm_comparator.wells.spice"
MODEL = "sky130_fd_pr__model__parasitic__diode_ps2nw"

# ff_hot_high holds the inputs at 0.6 V less the 0.1 V common-mode offset
HOT_C     = 85
REVERSE_V = 0.5


def rectangle(x0, y0, x1, y1, net, name, layer="nwell", extension=0):
    drawn = Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], netname=net, name=name,
                 hextension=extension)

    # laygo2 names the net after the rectangle where none is given
    drawn.netname = net
    return drawn


def pin(net, x):
    return Pin(xy=np.array([[x, 9000], [x + 400, 9400]]), layer=["met1", "pin"], netname=net, name=net)


def drawn(*rectangles, pins=("A", "B", "VDD")):
    """A few n-well rectangles, each pin labelled on its own piece of met1."""
    design = Design(name="wells_case", libname="nilwatt")
    for number, net in enumerate(pins):
        design.append(rectangle(number * 1000, 9000, number * 1000 + 400, 9400, net, f"metal_{net}", "met1"))
        design.append(pin(net, number * 1000))
    for item in rectangles:
        design.append(item)
    return design


def case_design():
    """Two apart wells on A, two overlapping ones on B and the supply's well."""
    return drawn(
        rectangle(0,     0,    2000,  1000, "A",   "a_left"),
        rectangle(3000,  0,    6000,  1000, "A",   "a_right"),
        rectangle(0,     2000, 4000,  4000, "B",   "b_low"),
        rectangle(2000,  3000, 6000,  5000, "B",   "b_high"),
        rectangle(0,     6000, 6000,  7000, "VDD", "supply"),
    )


# ----------------------------------------------------------------------------
# Area and perimeter
# ----------------------------------------------------------------------------

def test_hand_sum_of_a_drawn_case():
    found = wells(case_design(), supply="VDD")
    assert sorted(found) == ["A", "B"]

    # 2 by 1 um and 3 by 1 um, apart
    assert found["A"] == Well(2.0 + 3.0, 2 * (2 + 1) + 2 * (3 + 1))


def test_overlapping_wells_of_a_net_count_once():
    # Two 4 by 2 um wells that share 2 by 1 um make one staircase within 6 by 3 um.
    found = wells(case_design(), supply="VDD")
    assert found["B"] == Well(8.0 + 8.0 - 2.0, 2 * (6 + 3))


def test_the_layout_test_cell_keeps_its_bulk_driven_well():
    values = tomllib.loads((CASES / "layout" / "layout_testcell.toml").read_text())
    cell = assemble(values["cell"], values["device"], values["rows"], values["ports"],
                    values["supply"], values["ground"])
    own = [corners for layer, corners, net, _ in design_shapes(cell) if layer[0] == "nwell" and net == "WELL"]
    assert len(own) == 1
    (x0, y0), (x1, y1) = own[0] / 1000

    found = wells(cell, supply=values["supply"])
    assert list(found) == ["WELL"]
    assert found["WELL"].area_um2 == pytest.approx((x1 - x0) * (y1 - y0), abs=1e-9)
    assert found["WELL"].perimeter_um == pytest.approx(2 * ((x1 - x0) + (y1 - y0)), abs=1e-9)


def test_supply_comes_from_the_declaration():
    design = case_design()
    design.params = {DECLARATION: {"supply": "VDD", "bulk_driven": [], "arrays": []}}
    assert sorted(wells(design)) == ["A", "B"]


# ----------------------------------------------------------------------------
# Designs that cannot be measured
# ----------------------------------------------------------------------------

def test_no_bulk_driven_well_fails():
    design = drawn(rectangle(0, 0, 6000, 1000, "VDD", "supply"))
    with pytest.raises(WellError, match="no n-well on an input pin"):
        wells(design, supply="VDD")


@pytest.mark.parametrize("shapes, words", [
    ([rectangle(0, 0, 2000, 1000, None, "loose")],                      "an n-well with no net"),
    ([rectangle(0, 0, 2000, 1000, "A", "a"),
      rectangle(2000, 0, 4000, 1000, "B", "b")],                          "n-wells of A and B touch"),
    ([rectangle(0, 0, 2000, 1000, "INNER", "inner")],                    "INNER are on no pin"),
    ([rectangle(0, 0, 2000, 1000, "A", "half", extension=0.5)],          "not whole nanometres"),
])
def test_garbled_design_fails(shapes, words):
    with pytest.raises(WellError, match=words):
        wells(drawn(*shapes), supply="VDD")


def test_unflattened_object_fails():
    design = case_design()
    design.append(Instance(libname="nilwatt", cellname="nokit_cell", xy=[0, 0], name="loose"))
    with pytest.raises(WellError, match="cannot be flattened"):
        wells(design, supply="VDD")


def test_not_a_design_fails():
    with pytest.raises(WellError, match="expected a drawn cell"):
        wells({"A": Well(1.0, 4.0)}, supply="VDD")


def test_undeclared_supply_fails():
    with pytest.raises(WellError, match="no supply given"):
        wells(case_design())


# ----------------------------------------------------------------------------
# View
# ----------------------------------------------------------------------------

def test_view_round_trip(tmp_path):
    design = case_design()
    path = write_wells(design, tmp_path / "build" / "wells_case.wells.spice", supply="VDD")
    first = path.read_text().split("\n")[0]
    assert first == FIRST_LINE.format(cell="wells_case")
    assert "nilwatt.layout.wells" in first and "nilwatt layout" in first
    assert read_wells(path) == wells(design, supply="VDD")
    assert not list(path.parent.glob(".*.tmp"))


def test_view_keeps_odd_sizes(tmp_path):
    found = {"INP": Well(746.827225, 445.325), "INN": Well(0.000025, 0.005)}
    path = tmp_path / "odd.wells.spice"
    path.write_text(wells_text("odd", found))
    assert read_wells(path) == found


def test_views_only_of_cells_with_bulk_driven_parts(tmp_path):
    driven, plain = case_design(), drawn(rectangle(0, 0, 6000, 1000, "VDD", "supply"))
    driven.params = {DECLARATION: {"supply": "VDD", "bulk_driven": ["MA"], "arrays": []}}
    plain.params = {DECLARATION: {"supply": "VDD", "bulk_driven": [], "arrays": []}}
    written = write_well_views({"driven": driven, "plain": plain}, tmp_path)
    assert written == [tmp_path / "driven.wells.spice"]
    assert sorted(read_wells(written[0])) == ["A", "B"]


def test_views_of_an_undeclared_cell_fail(tmp_path):
    with pytest.raises(WellError, match="cell loose does not declare its bulk-driven parts"):
        write_well_views({"loose": case_design()}, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_missing_view_fails(tmp_path):
    with pytest.raises(WellError, match="missing"):
        read_wells(tmp_path / "absent.wells.spice")


@pytest.mark.parametrize("name, words", [
    ("no_generator", "does not name its generator"),
    ("garbled",      r"garbled\.spice:4: .* is not a well entry"),
    ("crossed",      "area of INP stands beside the perimeter of INN"),
    ("twice",        "INP has a second entry"),
    ("no_area",      "positive area"),
    ("no_entry",     "holds no well entry"),
    ("not_text",     "not UTF-8"),
])
def test_garbled_view_fails(name, words):
    with pytest.raises(WellError, match=words):
        read_wells(CASES / "wells" / f"{name}.spice")


def test_committed_view_covers_each_bulk_driven_input():
    table = load_cell(ROOT / "design" / "cells" / "adsm_comparator.toml")
    bulks = {device["bulk"] for device in table["devices"] if device["kind"] == "pfet"}
    inputs = sorted(bulks & set(table["ports"]) - {"VDD"})
    assert inputs == ["INN", "INP"]
    assert sorted(read_wells(VIEW)) == inputs


def test_bench_without_a_view_does_not_render(tmp_path):
    root = tmp_path / "root"
    (root / "design" / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "design" / "adsm.toml", root / "design" / "adsm.toml")
    shutil.copy(ROOT / "design" / "cells" / "adsm_comparator.toml", root / "design" / "cells")
    for name in ("adsm_integrator.toml", "adsm_integrator.wells.spice"):
        shutil.copy(ROOT / "design" / "cells" / name, root / "design" / "cells")
    (root / "templates").symlink_to(ROOT / "templates")
    with pytest.raises(RenderError, match="adsm_comparator.wells.spice"):
        render_all(root, "design/adsm.toml")


# ----------------------------------------------------------------------------
# Junction leakage
# ----------------------------------------------------------------------------

def model_path():
    """The diode model that signoff/adsm.toml adds to every simulation."""
    kits.load("sky130A")
    config = tomllib.loads((ROOT / "signoff" / "adsm.toml").read_text())
    named = [entry for entry in config["spice"]["include"] if entry.endswith(f"{MODEL}.model.spice")]
    assert len(named) == 1, config["spice"]["include"]
    return Path(named[0].replace("$PDK_ROOT", os.environ["PDK_ROOT"]))


def model_values(path):
    """The plain numbers of a kit file's continuation lines, by lower-case name."""
    values = {}
    for line in path.read_text().split("\n"):
        found = re.match(r"^\+\s*(\w+)\s*=\s*([-+.\deE]+)\s*(?:;.*)?$", line)
        if found:
            values[found[1].lower()] = float(found[2])
    return values


def typical_multipliers():
    """The two capacitance multipliers that the kit's ngspice tt corner sets."""
    corner = model_values(kits.load("sky130A").root / "libs.tech" / "ngspice" / "corners" / "tt" / "nonfet.spice")
    names = [f"{MODEL}__ajunction_mult", f"{MODEL}__pjunction_mult"]
    return [f".param {name} = {corner[name]}" for name in names]


def hand_leakage(area_um2, perimeter_um, temp_c, reverse_v, values):
    """Reverse current of area and sidewall in A, with saturation currents scaled as ngspice scales them.

    The kit gives js per um2 and jsw per um, and ngspice leaves a diode's
    area and pj unscaled. The sidewall takes ngspice's own emission
    coefficient of 1, since the model sets none.
    """
    boltzmann = 8.617333e-5
    nominal = values["tref"] + 273.15
    ratio = (temp_c + 273.15) / nominal
    thermal = boltzmann * (temp_c + 273.15)

    def part(density, size, emission):
        scaled = math.exp((ratio - 1) * values["eg"] / (emission * thermal)) * ratio ** (values["xti"] / emission)
        return density * size * scaled * (1 - math.exp(-reverse_v / (emission * thermal)))

    return part(values["js"], area_um2, values["n"]) + part(values["jsw"], perimeter_um, 1.0)


def bench_lines():
    """The well lines of the comparator bench as nilwatt emit writes it."""
    texts = render_all(ROOT, "design/adsm.toml")
    bench = texts[ROOT / "benches" / "comparator.sp"]
    return [line for line in bench.split("\n")
            if line.startswith((".param well_", f".param {MODEL}__", "DWELL"))]


def leakage_deck(lines, model):
    # Take gmin off the junctions, or ngspice adds 1e-12 S across each.
    return "\n".join([
        "* ps2nw leakage of the comparator bench's input wells",
        ".option scale=1.0u gmin=1e-20",
        f".include {model}",
        f".temp {HOT_C}",
        f"VINP inp 0 {REVERSE_V}",
        f"VINN inn 0 {REVERSE_V}",
        *lines,
        ".control",
        "op",
        "let i_inp_pa = -i(vinp) * 1e12",
        "let i_inn_pa = -i(vinn) * 1e12",
        "let c_inp_ff = @dwellinp[cd] * 1e15",
        "let c_inn_ff = @dwellinn[cd] * 1e15",
        "print i_inp_pa i_inn_pa c_inp_ff c_inn_ff",
        ".endc",
        ".end",
    ])


def test_hand_leakage_of_the_review_point():
    values = model_values(model_path())
    assert "ns" not in values
    total = hand_leakage(746, 446, HOT_C, REVERSE_V, values)
    assert total * 1e12 == pytest.approx(9.2, abs=0.1)


def test_bench_diodes_leak_the_hand_value(tmp_path):
    model = model_path()
    values = model_values(model)
    lines = bench_lines()
    assert sum(line.startswith("DWELL") for line in lines) == 2

    result = run(Job(leakage_deck(lines, model), tmp_path / "zero"))
    view = read_wells(VIEW)
    for name in ("INP", "INN"):
        expected = hand_leakage(view[name].area_um2, view[name].perimeter_um, HOT_C, REVERSE_V, values) * 1e12
        assert result.values[f"i_{name.lower()}_pa"] == pytest.approx(expected, rel=0.01)

    assert result.values["c_inp_ff"] == 0 and result.values["c_inn_ff"] == 0

    # The kit's multipliers at tt give the junction its capacitance and leave its leakage.
    typical = [line for line in lines if not line.startswith(f".param {MODEL}__")]
    assert len(lines) - len(typical) == 2
    typical += typical_multipliers()
    again = run(Job(leakage_deck(typical, model), tmp_path / "typical"))
    assert again.values["c_inp_ff"] > 100
    for name in ("i_inp_pa", "i_inn_pa"):
        assert again.values[name] == pytest.approx(result.values[name], rel=1e-6)
