# ============================================================================
# test_layout_gds.py    flat GDS writer on klayout.db
# ============================================================================

import klayout.db as kdb
import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, VirtualInstance

from nilwatt.layout.gds import write_gds
from nilwatt.layout.technology import LayoutError


def tiny():
    """Three metals, each with a port labelled on it."""
    design = Design(name="tiny", libname="nilwatt")
    for number, metal in enumerate(("met1", "met2", "met3")):
        y = number * 1000
        design.append(Rect(xy=[[0, y], [2000, y + 400]], layer=[metal, "drawing"],
                           netname=f"N{number}", name=f"wire{number}"))
        design.append(Pin(xy=np.array([[100, y + 50], [600, y + 350]]), layer=[metal, "pin"],
                          netname=f"N{number}", name=f"N{number}"))
    return design


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    tops = [cell for cell in layout.top_cells()]
    assert len(tops) == 1
    top = tops[0]
    boxes, texts = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            key = (info.layer, info.datatype)
            if shape.is_text():
                texts.setdefault(key, []).append((shape.text.string, shape.text.x, shape.text.y))
            else:
                boxes.setdefault(key, []).append(shape.box)
    return top.name, boxes, texts


def test_layers_and_label_datatypes(tmp_path):
    path = write_gds(tiny(), tmp_path / "tiny.gds", "tiny")
    name, boxes, texts = read(path)
    assert name == "tiny"
    assert {key: len(value) for key, value in boxes.items()} == {
        (68, 20): 1, (69, 20): 1, (70, 20): 1, (68, 16): 1, (69, 16): 1, (70, 16): 1}
    assert texts == {(68, 5): [("N0", 350, 200)], (69, 5): [("N1", 350, 1200)],
                     (70, 5): [("N2", 350, 2200)]}
    assert boxes[(69, 20)][0] == kdb.Box(0, 1000, 2000, 1400)


def test_virtual_instance_transformed(tmp_path):
    design = Design(name="flip", libname="nilwatt")
    elements = {"bar": Rect(xy=[[100, 200], [500, 400]], layer=["met1", "drawing"])}
    for name, transform, xy in (("plain", "R0", [0, 0]), ("mirror", "MX", [0, 2000])):
        design.append(VirtualInstance(xy=np.array(xy), libname="nilwatt", cellname="bar",
                                      native_elements=elements, transform=transform,
                                      unit_size=np.array([600, 600]), pins={}, name=name))
    _, boxes, _ = read(write_gds(design, tmp_path / "flip.gds", "flip"))
    assert sorted(boxes[(68, 20)], key=lambda box: box.bottom) == [
        kdb.Box(100, 200, 500, 400), kdb.Box(100, 1600, 500, 1800)]


def test_unknown_layer_refused(tmp_path):
    design = tiny()
    design.append(Rect(xy=[[0, 0], [100, 100]], layer=["met9", "drawing"], name="odd"))
    with pytest.raises(LayoutError, match="met9"):
        write_gds(design, tmp_path / "bad.gds", "bad")
    assert not list(tmp_path.iterdir())


def test_point_just_off_grid_refused(tmp_path):
    design = tiny()
    design.append(Rect(xy=[[0, 0], [102, 100]], layer=["met1", "drawing"], name="odd"))
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        write_gds(design, tmp_path / "bad.gds", "bad")


def test_point_on_grid_accepted(tmp_path):
    design = tiny()
    design.append(Rect(xy=[[0, 0], [105, 100]], layer=["met1", "drawing"], name="even"))
    write_gds(design, tmp_path / "good.gds", "good")


def test_empty_design_refused(tmp_path):
    with pytest.raises(LayoutError, match="no shapes"):
        write_gds(Design(name="none", libname="nilwatt"), tmp_path / "none.gds", "none")


def test_label_off_metal_refused(tmp_path):
    design = tiny()
    design.append(Pin(xy=np.array([[5000, 5000], [5400, 5400]]), layer=["met2", "pin"],
                      netname="LOST", name="LOST"))
    with pytest.raises(LayoutError, match="not inside any met2"):
        write_gds(design, tmp_path / "bad.gds", "bad")


def test_label_on_other_net_refused(tmp_path):
    design = tiny()
    design.append(Pin(xy=np.array([[1000, 50], [1400, 350]]), layer=["met1", "pin"],
                      netname="N9", name="N9"))
    with pytest.raises(LayoutError, match="metal of net N0"):
        write_gds(design, tmp_path / "bad.gds", "bad")


def test_label_on_poly_refused(tmp_path):
    design = tiny()
    design.append(Pin(xy=np.array([[0, 0], [100, 100]]), layer=["poly", "pin"], netname="G", name="G"))
    with pytest.raises(LayoutError, match="on metal"):
        write_gds(design, tmp_path / "bad.gds", "bad")


def test_bad_cell_name_refused(tmp_path):
    with pytest.raises(LayoutError, match="cell name"):
        write_gds(tiny(), tmp_path / "bad.gds", "two words")


def test_failed_write_keeps_the_old_file(tmp_path):
    path = write_gds(tiny(), tmp_path / "keep.gds", "keep")
    before = path.read_bytes()
    design = tiny()
    design.append(Rect(xy=[[0, 0], [3, 100]], layer=["met1", "drawing"], name="odd"))
    with pytest.raises(LayoutError):
        write_gds(design, path, "keep")
    assert path.read_bytes() == before
    assert [entry.name for entry in tmp_path.iterdir()] == ["keep.gds"]
