# ============================================================================
# test_layout_primitives.py    transistor, tap and ring templates
# ============================================================================

import numpy as np
import pytest

from nilwatt import NilwattError
from nilwatt.layout import primitives, technology
from nilwatt.layout.primitives import MosGeometry, junction
from nilwatt.layout.technology import LayoutError

NETS = {"d": "D", "g": "G", "s": "S", "b": "B"}


def params(**values):
    base = {"w": 1, "l": 1, "nf": 2} | NETS
    return base | values


def rects(instance, layer):
    return [element for element in instance.native_elements.values()
            if list(element.layer) == [layer, "drawing"]]


# ----------------------------------------------------------------------------
# Junctions
# ----------------------------------------------------------------------------

def test_junction_of_three_fingers_by_hand():
    # Three 1 um fingers of L = 0.5 um run S D S D. An outer stripe is
    # 0.265 um wide (licon.11 + licon + licon.5a) and an inner one 0.28 um
    # (licon.11 + licon + licon.11), shared by its two gates. Perimeters
    # include the gate edge.
    found = junction("nfet_01v8_lvt", 1, 0.5, 3)
    fingers = [(f.area_source, f.area_drain, f.perimeter_source, f.perimeter_drain)
               for f in found.fingers]
    expected = [
        (0.265e-12, 0.14e-12, 2.53e-6, 1.28e-6),
        (0.14e-12,  0.14e-12, 1.28e-6, 1.28e-6),
        (0.14e-12,  0.265e-12, 1.28e-6, 2.53e-6),
    ]
    assert np.allclose(fingers, expected, rtol=1e-9, atol=0)
    assert found["as"] == pytest.approx(0.545e-12)
    assert found["ad"] == pytest.approx(0.545e-12)
    assert found["ps"] == pytest.approx(5.09e-6)
    assert found["pd"] == pytest.approx(5.09e-6)
    assert found.spice() == "as=5.45e-13 ad=5.45e-13 ps=5.09e-06 pd=5.09e-06"


def test_junction_even_fingers_put_sources_outside():
    found = junction("pfet", 2, 1, 2)
    assert found.area_source == pytest.approx(2 * 0.265 * 2e-12)
    assert found.area_drain == pytest.approx(0.28 * 2e-12)


@pytest.mark.parametrize("gate_side", ["drain", "source"])
def test_junction_covers_the_drawn_diffusion(gate_side):
    values = params(w=1.5, l=0.5, nf=5, dummies=2, gate_side=gate_side)
    geometry = MosGeometry("nfet", values)
    instance = primitives.nfet_01v8_lvt.generate(name="M", params=values)
    active = [r for r in rects(instance, "diff") if r.netname is None]
    assert len(active) == 1
    (x0, y0), (x1, y1) = active[0].xy
    drawn = (x1 - x0) * (y1 - y0) - geometry.fingers * geometry.length * geometry.width
    found = junction("nfet", 1.5, 0.5, 5, 2)
    assert (found.area_source + found.area_drain) / 1e-18 == pytest.approx(drawn)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_junction_same_on_either_gate_side(kind):
    values = params(w=1, l=6, nf=6, dummies=1)
    drain = MosGeometry(kind, values)
    source = MosGeometry(kind, values | {"gate_side": "source"})
    assert source.stripes == drain.stripes
    assert primitives.junctions_of(source) == junction(kind, 1, 6, 6, 1)


def test_junction_ignores_dummy_islands():
    assert junction("nfet", 1, 1, 2, 3).fingers == junction("nfet", 1, 1, 2, 0).fingers


def test_junction_key_unknown():
    with pytest.raises(KeyError):
        junction("nfet", 1, 1, 1)["area"]


# ----------------------------------------------------------------------------
# Parameter limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_smallest_device_is_drawn(kind):
    geometry = MosGeometry(kind, params(w=0.42, l=0.35, nf=1))
    assert geometry.width == 420 and geometry.length == 350


@pytest.mark.parametrize("values, words", [
    ({"w": 0.415}, "below 0.42"),
    ({"l": 0.345}, "below 0.35"),
    ({"w": 0.4213}, "off the 5 nm grid"),
    ({"l": "long"}, "not a length"),
    ({"nf": 0}, "nf must be"),
    ({"nf": 2.0}, "nf must be"),
    ({"dummies": -1}, "dummies must be"),
    ({"gate_side": "Source"}, "gate_side must be"),
    ({"gate_side": None}, "gate_side must be"),
])
def test_parameters_past_limits_refused(values, words):
    with pytest.raises(LayoutError, match=words):
        MosGeometry("nfet", params(**values))


def test_unknown_kind_refused():
    with pytest.raises(LayoutError, match="unknown device kind"):
        junction("nokit_fet", 1, 1, 1)


def test_missing_net_refused():
    values = params()
    del values["g"]
    with pytest.raises(LayoutError, match="net for g"):
        primitives.nfet_01v8_lvt.generate(name="M", params=values)


def test_own_well_without_tap_refused():
    with pytest.raises(LayoutError, match="n-tap"):
        MosGeometry("pfet", params(tap=False))


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def test_pins_on_met1_with_their_nets():
    instance = primitives.nfet_01v8_lvt.generate(name="M", params=params(dummies=1, dummy="VSS"))
    found = {name: (list(pin.layer), pin.netname) for name, pin in instance.pins.items()}
    assert found == {"S": (["met1", "pin"], "S"), "D": (["met1", "pin"], "D"),
                     "G": (["met1", "pin"], "G"), "DUMMY": (["met1", "pin"], "VSS"),
                     "B": (["met1", "pin"], "B")}
    plain = primitives.nfet_01v8_lvt.generate(name="M", params=params())
    assert set(plain.pins) == {"S", "D", "G", "B"}


def test_every_stripe_contacted_to_met1():
    values = params(nf=4, dummies=1)
    geometry = MosGeometry("nfet", values)
    instance = primitives.nfet_01v8_lvt.generate(name="M", params=values)

    def inside(cut, layer):
        (a0, b0), (a1, b1) = cut.xy
        return any(r.xy[0][0] <= a0 and a1 <= r.xy[1][0] and r.xy[0][1] <= b0 and b1 <= r.xy[1][1]
                   for r in rects(instance, layer))

    for stripe in geometry.stripes:
        if stripe.role == "DUMMY":
            continue
        column = {layer: [r for r in rects(instance, layer)
                          if (r.xy[0][0] + r.xy[1][0]) // 2 == stripe.centre
                          and geometry.diff_bottom <= r.xy[0][1] and r.xy[1][1] <= geometry.diff_top]
                  for layer in ("licon1", "mcon")}
        assert column["licon1"] and column["mcon"], f"stripe at {stripe.centre} is not contacted"
        assert all(inside(cut, "li1") for cut in column["licon1"] + column["mcon"])
        assert all(inside(cut, "met1") for cut in column["mcon"])
    assert [stripe.role for stripe in geometry.stripes if stripe.role != "DUMMY"] == ["S", "D", "S", "D", "S"]


def test_lvtn_covers_every_gate():
    values = params(nf=3, dummies=2)
    geometry = MosGeometry("pfet", values)
    instance = primitives.pfet_01v8_lvt.generate(name="M", params=values)
    (x0, y0), (x1, y1) = rects(instance, "lvtn")[0].xy
    for gate in geometry.gates:
        assert x0 + 180 <= gate.left and gate.right <= x1 - 180
    assert y0 + 180 <= geometry.diff_bottom and geometry.diff_top <= y1 - 180


def test_pfet_well_own_or_shared():
    own = primitives.pfet_01v8_lvt.generate(name="M", params=params())
    shared = primitives.pfet_01v8_lvt.generate(name="M", params=params(well="shared"))
    assert len(rects(own, "nwell")) == 1 and rects(own, "nwell")[0].netname == "B"
    assert rects(shared, "nwell") == []
    assert len(rects(shared, "tap")) == 1


def test_width_rounds_to_columns():
    geometry = MosGeometry("nfet", params(min_width=5))
    assert geometry.cell_width % technology.COLUMN_PITCH == 0
    assert geometry.cell_width >= 5000


def test_tap_strip_and_its_limit():
    strip = primitives.ntap.generate(name="T", params={"length": 2, "net": "VDD", "well": True})
    (x0, y0), (x1, y1) = rects(strip, "nwell")[0].xy
    assert y1 - y0 >= technology.WELL.width
    assert strip.pins["TAP"].netname == "VDD"
    with pytest.raises(LayoutError, match="tap strip needs"):
        primitives.ptap.generate(name="T", params={"length": 0.405, "net": "VSS"})
    primitives.ptap.generate(name="T", params={"length": 0.41, "net": "VSS"})


def test_guard_ring_closed_around_its_inside():
    ring = primitives.guard_ring.generate(name="R", params={"width": 3, "height": 2, "net": "VSS"})
    taps = rects(ring, "tap")
    assert len(taps) == 4
    inside = np.array([[0, 0], [3000, 2000]])
    for tap in taps:
        (x0, y0), (x1, y1) = tap.xy
        assert x1 <= inside[0][0] or x0 >= inside[1][0] or y1 <= inside[0][1] or y0 >= inside[1][1]
    metal = rects(ring, "met1")
    assert len(metal) == 4 and all(r.netname == "VSS" for r in metal)
    assert set(ring.pins) == {"BOTTOM", "TOP"}
    with pytest.raises(LayoutError, match="inner size"):
        primitives.guard_ring.generate(name="R", params={"width": 0.6, "height": 2, "net": "VSS"})


# ----------------------------------------------------------------------------
# Source-side gates
# ----------------------------------------------------------------------------

def span(rect, axis=1):
    (x0, y0), (x1, y1) = np.sort(np.asarray(rect.xy), axis=0)
    return (x0, x1) if axis == 0 else (y0, y1)


def gap(a, b, axis=1):
    """Edge-to-edge distance of two rectangles along one axis, negative where they overlap."""
    (a0, a1), (b0, b1) = span(a, axis), span(b, axis)
    return max(b0 - a1, a0 - b1)


def strap(instance, net, level):
    found = [r for r in rects(instance, "met1") if r.netname == net and sum(span(r)) == 2 * level]
    assert len(found) == 1, f"no single {net} strap at {level}"
    return found[0]


def test_drain_side_is_the_default():
    def drawn(values):
        instance = primitives.nfet_01v8_lvt.generate(name="M", params=values)
        return [(e.layer[0], np.asarray(e.xy).tolist(), e.netname) for e in instance.native_elements.values()]

    assert drawn(params(dummies=1)) == drawn(params(dummies=1, gate_side="drain"))
    assert drawn(params(dummies=1)) != drawn(params(dummies=1, gate_side="source"))


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("dummies", [0, 1])
def test_source_side_gate_crosses_the_source_strap(kind, dummies):
    values = params(w=1, l=6, nf=6, dummies=dummies, gate_side="source")
    geometry = MosGeometry(kind, values)
    instance = primitives.TEMPLATES[f"{kind}_01v8_lvt"].generate(name="M", params=values)
    level = geometry.level
    assert level["B"] < level["G"] < level["S"] < geometry.diff_bottom
    assert geometry.diff_top < level["D"]

    drain, source = strap(instance, "D", level["D"]), strap(instance, "S", level["S"])
    gates = [r for r in rects(instance, "poly") if r.netname == "G" and span(r, 0)[1] - span(r, 0)[0] == 6000]
    assert len(gates) == 6
    for gate in gates:
        assert span(gate) == (level["G"] - primitives.POLY_PAD // 2, geometry.diff_top + technology.POLY.endcap)
        assert gap(gate, drain) > 0
        assert gap(gate, source) < 0


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("dummies", [0, 1])
def test_source_side_gate_keeps_an_empty_pitch_below(kind, dummies):
    values = params(w=1, l=1, nf=3, dummies=dummies, gate_side="source")
    geometry = MosGeometry(kind, values)
    instance = primitives.TEMPLATES[f"{kind}_01v8_lvt"].generate(name="M", params=values)
    below = "DUMMY" if dummies else "B"
    assert geometry.level["G"] - geometry.level[below] == 2 * technology.STRAP_PITCH

    straps = sorted((r for r in rects(instance, "met1") if span(r, 0)[1] - span(r, 0)[0] > 1000), key=span)
    assert len(straps) == 4 + dummies
    for lower, upper in zip(straps, straps[1:]):
        assert gap(lower, upper) >= technology.METAL.met1_space
    gate_strap = strap(instance, "G", geometry.level["G"])
    assert gap(strap(instance, "B", geometry.level[below]), gate_strap) == \
        technology.STRAP_PITCH + technology.STRAP_SPACE

    npc = rects(instance, "npc")
    assert len(npc) == 1 + dummies
    for a, b in zip(npc, npc[1:]):
        assert gap(a, b) >= technology.IMPLANT.npc_space
    tap = rects(instance, "tap")[0]
    poly_contacts = [r for r in rects(instance, "licon1") if r.netname in ("G", "B") and
                     span(r)[0] < geometry.diff_bottom and gap(r, tap) > 0]
    assert len(poly_contacts) == 3 + (2 if dummies else 0)
    for cut in poly_contacts:
        assert gap(cut, tap) >= technology.LICON.poly_space_pdiff


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_source_side_pins(kind):
    values = params(nf=4, dummies=1, dummy="VSS", gate_side="source")
    geometry = MosGeometry(kind, values)
    instance = primitives.TEMPLATES[f"{kind}_01v8_lvt"].generate(name="M", params=values)
    found = {name: (list(pin.layer), pin.netname, sum(span(pin)) // 2) for name, pin in instance.pins.items()}
    assert found == {"S": (["met1", "pin"], "S", geometry.level["S"]),
                     "D": (["met1", "pin"], "D", geometry.level["D"]),
                     "G": (["met1", "pin"], "G", geometry.level["G"]),
                     "DUMMY": (["met1", "pin"], "VSS", geometry.level["DUMMY"]),
                     "B": (["met1", "pin"], "B", geometry.level["B"])}
    assert found["G"][2] < found["S"][2] < geometry.diff_bottom < geometry.diff_top < found["D"][2]


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("dummies", [0, 1])
def test_kept_gate_level_aligns_a_drain_side_device(kind, dummies):
    source = MosGeometry(kind, params(w=1, l=1, nf=2, dummies=dummies, gate_side="source"))
    kept = MosGeometry(kind, params(w=1, l=1, nf=2, dummies=dummies, source_gate_strap=True))
    plain = MosGeometry(kind, params(w=1, l=1, nf=2, dummies=dummies))
    assert kept.diff_bottom == source.diff_bottom > plain.diff_bottom
    for name in ("S", "B") + (("DUMMY",) if dummies else ()):
        assert kept.level[name] == source.level[name]
    assert kept.level["SPARE"] == source.level["G"]
    assert kept.level["G"] == kept.level["D"] + technology.STRAP_PITCH
    instance = primitives.TEMPLATES[f"{kind}_01v8_lvt"].generate(
        name="M", params=params(w=1, l=1, nf=2, dummies=dummies, source_gate_strap=True))
    assert not [r for r in rects(instance, "met1") if span(r)[0] <= kept.level["SPARE"] <= span(r)[1]]


def test_source_side_lvtn_and_well_cover_the_device():
    values = params(nf=3, dummies=2, gate_side="source")
    geometry = MosGeometry("pfet", values)
    instance = primitives.pfet_01v8_lvt.generate(name="M", params=values)
    (x0, y0), (x1, y1) = rects(instance, "lvtn")[0].xy
    for gate in geometry.gates:
        assert x0 + 180 <= gate.left and gate.right <= x1 - 180
    assert y0 + 180 <= geometry.diff_bottom and geometry.diff_top <= y1 - 180
    (_, well_bottom), (_, well_top) = rects(instance, "nwell")[0].xy
    (_, tap_bottom), _ = rects(instance, "tap")[0].xy
    assert well_bottom == tap_bottom - technology.WELL.enclose_ntap
    assert well_top == geometry.diff_top + technology.WELL.enclose_pdiff
    assert geometry.cell_height == geometry.level["D"] + technology.STRAP_HEIGHT // 2


# ----------------------------------------------------------------------------
# Technology
# ----------------------------------------------------------------------------

def test_layer_map_matches_the_kit():
    kit = technology.kit_layer_map()
    for key, value in technology.LAYERS.items():
        assert kit.get(key) == value, f"{key[0]}.{key[1]}"


def test_layer_map_of_missing_kit_refused():
    with pytest.raises(NilwattError, match="nokit"):
        technology.kit_layer_map("nokit")


def test_unknown_layer_refused():
    with pytest.raises(KeyError):
        technology.gds_layer(["met9", "drawing"])


def test_grids_place_and_route():
    placement = technology.placement_grid()
    assert list(placement[2, 3]) == [2 * 420, 3 * 700]
    grid = technology.routing_grid_23()
    track = grid.route(mn=[[1, 2], [4, 2]])
    assert list(track.layer) == ["met3", "drawing"]
    via = grid.via(mn=[1, 2])
    assert list(via.xy) == [420, 1400]
    assert {tuple(e.layer) for e in via.native_elements.values()} == {
        ("via2", "drawing"), ("met2", "drawing"), ("met3", "drawing")}
    lower = technology.routing_grid_12()
    assert list(lower.route(mn=[[0, 1], [3, 1]]).layer) == ["met1", "drawing"]
