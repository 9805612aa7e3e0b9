# ============================================================================
# gds.py    flat GDS writer for laygo2 designs on klayout.db
# ============================================================================

import os
import re
import tempfile
from pathlib import Path

import klayout.db as kdb
import numpy as np
from laygo2.object.physical import Instance, Path as WirePath, Pin, Rect, Text, VirtualInstance
from laygo2.util.transform import Mt

from . import technology as tech
from .technology import LayoutError

CELL_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
LABEL_SIZE = 100


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

def _transform(matrix, offset, points):
    return np.asarray(points) @ np.asarray(matrix).T + np.asarray(offset)


def _rect_corners(rect):
    xy = np.sort(np.asarray(rect.xy), axis=0)
    grow = np.array([[-rect.hextension, -rect.vextension], [rect.hextension, rect.vextension]])
    return xy + grow


def _flatten(objects, matrix, offset, owner, shapes):
    for name, item in objects:
        where = f"{owner}/{name}" if owner else str(name)
        if isinstance(item, VirtualInstance):
            _flatten_instance(item, matrix, offset, where, shapes)
        elif isinstance(item, Pin):
            continue
        elif isinstance(item, Rect):
            corners = _transform(matrix, offset, _rect_corners(item))
            shapes.append((tuple(item.layer), np.sort(corners, axis=0), item.netname, where))
        elif isinstance(item, Text):
            raise LayoutError(f"{where}: a text inside an instance is not written; put it in the top cell")
        elif isinstance(item, (Instance, WirePath)):
            raise LayoutError(f"{where}: {type(item).__name__} objects have no drawn shapes to write")
        else:
            raise LayoutError(f"{where}: cannot write a {type(item).__name__}")


def _flatten_instance(instance, matrix, offset, where, shapes):
    local = np.asarray(Mt(instance.transform))
    if instance.shape is None:
        placements = [np.asarray(instance.xy)]
    else:
        pitch = np.asarray(instance.pitch)
        placements = [np.asarray(instance.xy) + local @ (pitch * np.array(index))
                      for index in np.ndindex(*tuple(instance.shape))]
    for origin in placements:
        inner_matrix = np.asarray(matrix) @ local
        inner_offset = _transform(matrix, offset, [origin])[0]
        _flatten(instance.native_elements.items(), inner_matrix, inner_offset, where, shapes)


def design_shapes(design):
    """Every drawn rectangle of a design in top-cell coordinates.

    Returns (layer, corners, netname, where) tuples.
    """
    shapes = []
    items = [(name, item) for name, item in design.items() if not isinstance(item, (Pin, Text))]
    _flatten(items, np.eye(2, dtype=int), np.zeros(2, dtype=int), "", shapes)
    return shapes


# ----------------------------------------------------------------------------
# Checks before writing
# ----------------------------------------------------------------------------

def _check_point(values, where):
    for value in np.ravel(values):
        if not tech.on_grid(value):
            raise LayoutError(f"{where}: coordinate {value} is off the {tech.MANUFACTURING_GRID} nm grid")


def _labels(design, shapes):
    """Port labels: (gds layer of the label, gds layer of the pin, box, text)."""
    labels = []
    for name, pin in design.pins.items():
        where = f"pin {name}"
        layer = tuple(str(part) for part in pin.layer)
        if layer[0] not in tech.METALS:
            raise LayoutError(f"{where}: a port label must sit on metal, not {layer[0]}")
        if not pin.netname:
            raise LayoutError(f"{where}: the pin has no net name")
        box = np.sort(np.asarray(pin.xy), axis=0)
        _check_point(box, where)
        point = np.array([tech.snap_down(box[:, 0].mean()), tech.snap_down(box[:, 1].mean())])
        covered = False
        for shape_layer, corners, netname, _ in shapes:
            if shape_layer != (layer[0], "drawing"):
                continue
            inside = np.all(point >= corners[0]) and np.all(point <= corners[1])
            if inside and netname not in (None, pin.netname):
                raise LayoutError(f"{where}: label {pin.netname} lands on metal of net {netname}")
            covered = covered or inside
        if not covered:
            raise LayoutError(f"{where}: label {pin.netname} is not inside any {layer[0]} shape")
        labels.append((tech.gds_layer((layer[0], "label")), tech.gds_layer((layer[0], "pin")),
                       box, point, str(pin.netname)))
    return labels


def _texts(design):
    texts = []
    for name, text in design.texts.items():
        where = f"text {name}"
        point = np.asarray(text.xy).reshape(-1)[:2]
        _check_point(point, where)
        try:
            layer = tech.gds_layer(text.layer)
        except KeyError as error:
            raise LayoutError(f"{where}: {error.args[0]}") from None
        texts.append((layer, point, str(text.text)))
    return texts


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def write_gds(design, path, cell_name):
    """Write a design as one flat top cell named cell_name at path.

    Raises LayoutError for an unknown layer, an off-grid coordinate, an empty
    design or a port label that is not on metal of its net. The file appears
    whole or not at all.
    """
    if not isinstance(cell_name, str) or not CELL_NAME.match(cell_name):
        raise LayoutError(f"cell name {cell_name!r} is not a valid GDS structure name")
    shapes = design_shapes(design)
    if not shapes:
        raise LayoutError(f"{cell_name}: the design has no shapes")
    resolved = []
    for layer, corners, _, where in shapes:
        try:
            gds = tech.gds_layer(layer)
        except KeyError as error:
            raise LayoutError(f"{where}: {error.args[0]}") from None
        _check_point(corners, where)
        if np.any(corners[1] <= corners[0]):
            raise LayoutError(f"{where}: the {layer[0]} rectangle has no area")
        resolved.append((gds, corners))
    labels = _labels(design, shapes)
    texts = _texts(design)

    layout = kdb.Layout()
    layout.dbu = tech.UNIT_M / 1e-6
    top = layout.create_cell(cell_name)
    layers = {}

    def index(gds):
        if gds not in layers:
            layers[gds] = layout.layer(gds[0], gds[1])
        return layers[gds]

    for gds, corners in resolved:
        (x0, y0), (x1, y1) = corners.astype(int).tolist()
        top.shapes(index(gds)).insert(kdb.Box(x0, y0, x1, y1))
    for label_layer, pin_layer, box, point, text in labels:
        (x0, y0), (x1, y1) = box.astype(int).tolist()
        top.shapes(index(pin_layer)).insert(kdb.Box(x0, y0, x1, y1))
        top.shapes(index(label_layer)).insert(
            kdb.Text(text, kdb.Trans(int(point[0]), int(point[1])), LABEL_SIZE, -1))
    for gds, point, text in texts:
        top.shapes(index(gds)).insert(kdb.Text(text, kdb.Trans(int(point[0]), int(point[1]))))

    target = Path(path)
    target.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{target.name}.", suffix=".tmp", dir=target.parent)
    os.close(handle)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    try:
        layout.write(temporary, options)
        os.replace(temporary, target)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
    return target
