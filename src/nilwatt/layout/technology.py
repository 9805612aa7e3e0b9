# ============================================================================
# technology.py    SKY130 layers, rules, grids and vias for laygo2
# ============================================================================

import re
from dataclasses import dataclass

import numpy as np
from laygo2.object.grid import (CircularMapping, CircularMappingArray,
                                OneDimGrid, PlacementGrid, RoutingGrid)
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .. import NilwattError
from ..kit import load as load_kit

# Every length in this package is an integer count of nanometres, which is
# the laygo2 database unit used here. Rules below are in the same unit.
UNIT_M = 1e-9
LIBRARY = "nilwatt"


class LayoutError(NilwattError, ValueError):
    """A template parameter, design or placement that cannot be drawn or written."""


# ----------------------------------------------------------------------------
# Layer map
# ----------------------------------------------------------------------------

# GDS layer and datatype of each [name, purpose] pair, as the kit's KLayout
# layer properties list them.
LAYERS = {
    ("nwell",  "drawing"): (64, 20),
    ("nwell",  "pin"):     (64, 16),
    ("nwell",  "label"):   (64, 5),
    ("diff",   "drawing"): (65, 20),
    ("tap",    "drawing"): (65, 44),
    ("poly",   "drawing"): (66, 20),
    ("licon1", "drawing"): (66, 44),
    ("li1",    "drawing"): (67, 20),
    ("li1",    "pin"):     (67, 16),
    ("li1",    "label"):   (67, 5),
    ("mcon",   "drawing"): (67, 44),
    ("met1",   "drawing"): (68, 20),
    ("met1",   "pin"):     (68, 16),
    ("met1",   "label"):   (68, 5),
    ("via",    "drawing"): (68, 44),
    ("met2",   "drawing"): (69, 20),
    ("met2",   "pin"):     (69, 16),
    ("met2",   "label"):   (69, 5),
    ("via2",   "drawing"): (69, 44),
    ("met3",   "drawing"): (70, 20),
    ("met3",   "pin"):     (70, 16),
    ("met3",   "label"):   (70, 5),
    ("npc",    "drawing"): (95, 20),
    ("nsdm",   "drawing"): (93, 44),
    ("psdm",   "drawing"): (94, 20),
    ("lvtn",   "drawing"): (125, 44),
}

METALS = ("li1", "met1", "met2", "met3")


def gds_layer(layer):
    """GDS (layer, datatype) of a laygo2 [name, purpose] pair."""
    key = (str(layer[0]), str(layer[1]))
    if key not in LAYERS:
        raise KeyError(f"layer {key[0]}.{key[1]} is not in the SKY130 map")
    return LAYERS[key]


def kit_layer_map(kit="sky130A"):
    """Read the kit's own layer properties as {(name, purpose): (layer, datatype)}."""
    path = load_kit(kit).root / "libs.tech" / "klayout" / "tech" / f"{kit}.lyp"
    if not path.is_file():
        raise LayoutError(f"no layer properties at {path}")
    found = {}
    pattern = re.compile(r"<name>\s*(\w+)\.(\w+)\s*-\s*(\d+)/(\d+)\s*</name>")
    for name, purpose, layer, datatype in pattern.findall(path.read_text()):
        found[(name, purpose)] = (int(layer), int(datatype))
    if not found:
        raise LayoutError(f"no layer names could be read from {path}")
    return found


# ----------------------------------------------------------------------------
# Design rules
# ----------------------------------------------------------------------------

# Rule numbers come from the kit's periphery rules as Magic's full deck and
# the KLayout deck state them, named after the rule where one exists.

MANUFACTURING_GRID = 5


@dataclass(frozen=True)
class WellRules:
    width:               int = 840     # nwell.1
    space:               int = 1270    # nwell.2a, wells of any net
    enclose_pdiff:       int = 180     # diff/tap.8
    enclose_ntap:        int = 180     # diff/tap.10
    space_ndiff:         int = 340     # diff/tap.9
    space_ptap:          int = 130     # diff/tap.11


@dataclass(frozen=True)
class DiffRules:
    width:               int = 150     # diff/tap.1
    space:               int = 270     # diff/tap.3
    transistor_width:    int = 420     # diff/tap.2
    extend_past_poly:    int = 250     # poly.7


@dataclass(frozen=True)
class PolyRules:
    width:               int = 150     # poly.1a
    space:               int = 210     # poly.2
    space_diff:          int = 75      # poly.4
    space_tap:           int = 55      # poly.5
    endcap:              int = 130     # poly.8
    lvt_pfet_length:     int = 350     # poly.1b


@dataclass(frozen=True)
class LiconRules:
    size:                int = 170     # licon.1
    space:               int = 170     # licon.2
    diff_enclose:        int = 40      # licon.5a
    diff_enclose_end:    int = 60      # licon.5c, on one pair of sides
    tap_enclose_end:     int = 120     # licon.7, on one pair of sides
    poly_enclose:        int = 50      # licon.8
    poly_enclose_end:    int = 80      # licon.8a, on one pair of sides
    space_gate:          int = 55      # licon.11
    poly_space_diff:     int = 190     # licon.14
    poly_space_pdiff:    int = 235     # licon.9 with psdm.5a
    npc_enclose:         int = 100     # licon.15
    diff_space_npc:      int = 90      # licon.4


@dataclass(frozen=True)
class ImplantRules:
    width:               int = 380     # nsdm.2, psdm.2
    space:               int = 380     # nsdm.1, psdm.1
    enclose_diff:        int = 125     # nsd.5a, psd.5a
    lvtn_width:          int = 380     # lvtn.1a
    lvtn_space:          int = 380     # lvtn.2
    lvtn_enclose_gate:   int = 180     # lvtn.4b
    npc_width:           int = 270     # npc.1
    npc_space:           int = 270     # npc.2


@dataclass(frozen=True)
class LocalRules:
    width:               int = 170     # li.1
    space:               int = 170     # li.3
    licon_enclose_end:   int = 80      # li.5, on one pair of sides
    area:                int = 56100   # li.6, in nm2
    mcon_size:           int = 170     # ct.1
    mcon_space:          int = 190     # ct.2


@dataclass(frozen=True)
class MetalRules:
    met1_width:          int = 140     # m1.1
    met1_space:          int = 140     # m1.2
    met1_area:           int = 83000   # m1.6, in nm2
    met1_mcon_enclose:   int = 30      # m1.4
    met1_mcon_end:       int = 60      # m1.5, on one pair of sides
    via_size:            int = 150     # via.1a
    via_space:           int = 170     # via.2
    met1_via_enclose:    int = 55      # via.4a
    met1_via_end:        int = 85      # via.5a, on one pair of sides
    met2_width:          int = 140     # m2.1
    met2_space:          int = 140     # m2.2
    met2_area:           int = 67600   # m2.6, in nm2
    met2_via_enclose:    int = 55      # m2.4
    met2_via_end:        int = 85      # m2.5, on one pair of sides
    via2_size:           int = 200     # via2.1a
    via2_space:          int = 200     # via2.2
    met2_via2_enclose:   int = 40      # via2.4
    met2_via2_end:       int = 85      # via2.5, on one pair of sides
    met3_width:          int = 300     # m3.1
    met3_space:          int = 300     # m3.2
    met3_area:           int = 240000  # m3.6, in nm2
    met3_via2_enclose:   int = 65      # m3.4


WELL = WellRules()
DIFF = DiffRules()
POLY = PolyRules()
LICON = LiconRules()
IMPLANT = ImplantRules()
LOCAL = LocalRules()
METAL = MetalRules()

MIN_LENGTH = 350        # the project's own floor on L, architecture section 3
MIN_WIDTH = DIFF.transistor_width


def on_grid(value):
    """True where an nm value lies on the manufacturing grid."""
    return int(value) == value and int(value) % MANUFACTURING_GRID == 0


def to_nm(microns, name="length"):
    """Convert a length in um to nm, refusing a value off the manufacturing grid."""
    try:
        nanometres = round(float(microns) * 1000.0, 6)
    except (TypeError, ValueError):
        raise LayoutError(f"{name} {microns!r} is not a length in um") from None
    if not on_grid(nanometres):
        raise LayoutError(f"{name} {microns} um is off the {MANUFACTURING_GRID} nm grid")
    return int(nanometres)


def snap_down(value, pitch=MANUFACTURING_GRID):
    return int(value // pitch) * pitch


def snap_up(value, pitch=MANUFACTURING_GRID):
    return -int((-value) // pitch) * pitch


# ----------------------------------------------------------------------------
# Drawing dimensions
# ----------------------------------------------------------------------------

# A strap is a met1 bar that carries one terminal across a device. Its height
# lands a via1 with the via.4a enclosure on both sides.
STRAP_HEIGHT = 290
STRAP_SPACE = METAL.met1_space
STRAP_PITCH = STRAP_HEIGHT + STRAP_SPACE
STRAP_INSET = METAL.met1_space // 2

# A tap strip holds one licon row with 80 nm of tap on either side.
TAP_HEIGHT = LICON.size + 2 * 80
STUB_WIDTH = METAL.via2_size + 2 * METAL.met2_via2_enclose
TRACK_WIDTH = 400

# Column pitch of met2, which is also the placement pitch along x.
COLUMN_PITCH = STUB_WIDTH + METAL.met2_space
# Row pitch of met3 tracks, which is also the placement pitch along y.
TRACK_PITCH = 700
# A track runs this far past its end vias, so that one holding a single via
# still clears the m3.6 area.
TRACK_OVERRUN = 350


# ----------------------------------------------------------------------------
# Via templates
# ----------------------------------------------------------------------------

def _box(center, width, height, layer, netname=None):
    x, y = center
    return Rect(xy=[[x - width // 2, y - height // 2], [x + width // 2, y + height // 2]],
                layer=list(layer), netname=netname)


def _via_template(cellname, cut, bottom, top):
    """A via of one cut; bottom and top are (layer, width, height) of its pads."""

    def bbox(params=None):
        half_width = max(bottom[1], top[1]) // 2
        half_height = max(bottom[2], top[2]) // 2
        return np.array([[-half_width, -half_height], [half_width, half_height]])

    def pins(params=None):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements = {
            "cut":    _box((0, 0), cut[1], cut[1], (cut[0], "drawing")),
            "bottom": _box((0, 0), bottom[1], bottom[2], (bottom[0], "drawing")),
            "top":    _box((0, 0), top[1], top[2], (top[0], "drawing")),
        }
        return VirtualInstance(xy=np.array([0, 0]), libname=LIBRARY, cellname=cellname,
                               native_elements=elements, shape=shape, pitch=pitch,
                               transform=transform, unit_size=np.array([0, 0]), pins={},
                               name=name, params=params)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate,
                               name=cellname)


# The met1 pad lies along a horizontal strap and the met2 pad along a
# vertical stub, so each metal takes the wider end enclosure along its run.
# The met3 pad takes 85 nm all round, which the KLayout deck's via2.5 text
# asks of met3 although its check reads met2.
VIA1_MET1 = (METAL.via_size + 2 * METAL.met1_via_end, METAL.via_size + 2 * METAL.met1_via_enclose)
VIA1_MET2 = (METAL.via_size + 2 * METAL.met2_via_enclose, METAL.via_size + 2 * METAL.met2_via_end)
VIA2_MET2 = (METAL.via2_size + 2 * METAL.met2_via2_enclose, METAL.via2_size + 2 * METAL.met2_via2_end)
VIA2_MET3 = (METAL.via2_size + 2 * 85, METAL.via2_size + 2 * 85)

VIA1 = _via_template("via1", cut=("via", METAL.via_size),
                     bottom=("met1", *VIA1_MET1), top=("met2", *VIA1_MET2))
VIA2 = _via_template("via2", cut=("via2", METAL.via2_size),
                     bottom=("met2", *VIA2_MET2), top=("met3", *VIA2_MET3))


# ----------------------------------------------------------------------------
# Placement grid
# ----------------------------------------------------------------------------

PLACEMENT_PITCH = (COLUMN_PITCH, TRACK_PITCH)


def placement_grid():
    """Devices sit on met2 columns along x and on met3 tracks along y."""
    return PlacementGrid(
        name="placement",
        vgrid=OneDimGrid(name="placement_x", scope=[0, PLACEMENT_PITCH[0]], elements=[0]),
        hgrid=OneDimGrid(name="placement_y", scope=[0, PLACEMENT_PITCH[1]], elements=[0]),
    )


# ----------------------------------------------------------------------------
# Routing grids
# ----------------------------------------------------------------------------

def _routing_grid(name, vertical, horizontal, via, primary):
    """vertical and horizontal are (layer, pitch, width, extension)."""
    vlayer, vpitch, vwidth, vextension = vertical
    hlayer, hpitch, hwidth, hextension = horizontal
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=name + "_x", scope=[0, vpitch], elements=[0]),
        hgrid=OneDimGrid(name=name + "_y", scope=[0, hpitch], elements=[0]),
        vwidth=CircularMapping(np.array([vwidth])),
        hwidth=CircularMapping(np.array([hwidth])),
        vextension=CircularMapping(np.array([vextension])),
        hextension=CircularMapping(np.array([hextension])),
        vlayer=CircularMapping(np.array([[vlayer, "drawing"]]), dtype=object),
        hlayer=CircularMapping(np.array([[hlayer, "drawing"]]), dtype=object),
        pin_vlayer=CircularMapping(np.array([[vlayer, "pin"]]), dtype=object),
        pin_hlayer=CircularMapping(np.array([[hlayer, "pin"]]), dtype=object),
        viamap=CircularMappingArray(np.array([[via]]), dtype=object),
        primary_grid=primary,
    )


def routing_grid_12():
    """met1 straps along x at the strap pitch, met2 stubs along y."""
    return _routing_grid(
        "routing_12",
        vertical=("met2", COLUMN_PITCH, STUB_WIDTH, METAL.via_size // 2 + METAL.met2_via_end),
        horizontal=("met1", STRAP_PITCH, STRAP_HEIGHT, METAL.via_size // 2 + METAL.met1_via_end),
        via=VIA1,
        primary="horizontal",
    )


def routing_grid_23():
    """met2 stubs along y, met3 tracks along x."""
    return _routing_grid(
        "routing_23",
        vertical=("met2", COLUMN_PITCH, STUB_WIDTH, METAL.via2_size // 2 + METAL.met2_via2_end),
        horizontal=("met3", TRACK_PITCH, TRACK_WIDTH, TRACK_OVERRUN),
        via=VIA2,
        primary="vertical",
    )
