# ============================================================================
# primitives.py    lvt transistors, taps and guard rings as templates
# ============================================================================

from dataclasses import dataclass

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from . import technology as tech
from .technology import DIFF, IMPLANT, LICON, LOCAL, METAL, POLY, WELL, LayoutError

KINDS = {
    "nfet": "nfet", "nfet_01v8_lvt": "nfet", "sky130_fd_pr__nfet_01v8_lvt": "nfet",
    "pfet": "pfet", "pfet_01v8_lvt": "pfet", "sky130_fd_pr__pfet_01v8_lvt": "pfet",
}

# Diffusion between two gates holds one licon column with licon.11 on both
# sides. An outer end takes the same column with licon.5a to the edge.
GATE_GAP = LICON.size + 2 * LICON.space_gate
DIFF_END = max(DIFF.extend_past_poly, LICON.space_gate + LICON.size + LICON.diff_enclose)
CONTACT_OFFSET = LICON.space_gate + LICON.size // 2

# Li runs 100 nm past the end licons, which meets li.5 and keeps a single
# contact's li above the li.6 area.
LI_OVERRUN = 100

# Poly pads and li bars that take a licon row
POLY_PAD = LICON.size + 2 * LICON.poly_enclose
NPC_MARGIN = LICON.npc_enclose

# Sides of the diffusion where the contacted poly bar of the gates may lie
GATE_SIDES = ("drain", "source")

# A ring keeps its psdm one implant space from the psdm of what it encloses.
RING_CLEARANCE = IMPLANT.space + IMPLANT.enclose_diff
RING_WIDTH = tech.TAP_HEIGHT


def kind_of(kind):
    """Normalise a device kind to 'nfet' or 'pfet'."""
    if kind not in KINDS:
        raise LayoutError(f"unknown device kind {kind!r}; expected nfet_01v8_lvt or pfet_01v8_lvt")
    return KINDS[kind]


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Drawing:
    """Named rectangles of one template, with their nets."""

    def __init__(self):
        self.elements = {}

    def rect(self, layer, x0, y0, x1, y1, net=None):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} rectangle {(x0, y0, x1, y1)}")
        for value in (x0, y0, x1, y1):
            if not tech.on_grid(value):
                raise LayoutError(f"{layer} rectangle {(x0, y0, x1, y1)} is off the manufacturing grid")
        name = f"{layer}_{len(self.elements)}"
        self.elements[name] = Rect(xy=[[int(x0), int(y0)], [int(x1), int(y1)]],
                                   layer=[layer, "drawing"], netname=net)
        return self.elements[name]

    def square(self, layer, cx, cy, size, net=None):
        half = size // 2
        return self.rect(layer, cx - half, cy - half, cx + half, cy + half, net)


def row_of_cuts(low, high, size, space):
    """Centres of as many cuts as fit between low and high, centred."""
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    start = tech.snap_down(low + (high - low - span) / 2)
    return [start + size // 2 + k * (size + space) for k in range(count)]


def draw_contact_row(drawing, low, high, centre, net, licons=True):
    """Licons between low and high along x at height centre, li over them, mcons on the li.

    Without licons the li runs from low to high. Returns the li extent.
    """
    if licons:
        cuts = row_of_cuts(low, high, LICON.size, LICON.space)
        if not cuts:
            raise LayoutError(f"no room for a licon between {low} and {high}")
        li_low = cuts[0] - LICON.size // 2 - LI_OVERRUN
        li_high = cuts[-1] + LICON.size // 2 + LI_OVERRUN
    else:
        cuts = []
        li_low, li_high = low, high
    mcons = row_of_cuts(li_low, li_high, LOCAL.mcon_size, LOCAL.mcon_space)
    if not mcons:
        raise LayoutError(f"no room for an mcon between {li_low} and {li_high}")
    for cut in cuts:
        drawing.square("licon1", cut, centre, LICON.size, net)
    for cut in mcons:
        drawing.square("mcon", cut, centre, LOCAL.mcon_size, net)
    half = LOCAL.width // 2
    drawing.rect("li1", li_low, centre - half, li_high, centre + half, net)
    return li_low, li_high


def draw_tap_strip(drawing, kind, x0, x1, centre, net, strap=None, implant=None):
    """A contacted ptap or ntap from x0 to x1, centred at height centre.

    strap and implant are x extents of the met1 and of the implant; by
    default the met1 encloses the mcons by m1.4 and the implant the tap by
    nsd.5a or psd.5a.
    """
    half = tech.TAP_HEIGHT // 2
    drawing.rect("tap", x0, centre - half, x1, centre + half, net)
    li_low, li_high = draw_contact_row(drawing, x0 + LICON.tap_enclose_end,
                                       x1 - LICON.tap_enclose_end, centre, net)
    if strap is None:
        strap = (li_low - METAL.met1_mcon_enclose, li_high + METAL.met1_mcon_enclose)
    drawing.rect("met1", strap[0], centre - tech.STRAP_HEIGHT // 2,
                 strap[1], centre + tech.STRAP_HEIGHT // 2, net)
    if implant is None:
        implant = (x0 - IMPLANT.enclose_diff, x1 + IMPLANT.enclose_diff)
    drawing.rect("psdm" if kind == "ptap" else "nsdm", implant[0], centre - half - IMPLANT.enclose_diff,
                 implant[1], centre + half + IMPLANT.enclose_diff)
    return strap


def strap_pin(name, net, x0, x1, centre):
    half = tech.STRAP_HEIGHT // 2
    return Pin(xy=np.array([[x0, centre - half], [x1, centre + half]]),
               layer=["met1", "pin"], name=name, netname=net)


def make_instance(cellname, drawing, pins, size, name, shape, pitch, transform, params):
    return VirtualInstance(xy=np.array([0, 0]), libname=tech.LIBRARY, cellname=cellname,
                           native_elements=drawing.elements, shape=shape, pitch=pitch,
                           transform=transform, unit_size=np.asarray(size), pins=pins,
                           name=name, params=params)


# ----------------------------------------------------------------------------
# Transistor geometry
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stripe:
    """A source or drain region between gates (or a gate and the diffusion end)."""
    left:    int
    right:   int
    centre:  int
    role:    str     # S, D or DUMMY
    outer:   bool    # bounded by the diffusion end on one side


@dataclass(frozen=True)
class Gate:
    left:    int
    right:   int
    dummy:   bool


def _check_params(kind, params):
    kind = kind_of(kind)
    values = dict(params)
    for key in ("w", "l", "nf"):
        if key not in values:
            raise LayoutError(f"{kind} parameter {key} is missing")
    width = tech.to_nm(values["w"], "w")
    length = tech.to_nm(values["l"], "l")
    if width < tech.MIN_WIDTH:
        raise LayoutError(f"w {values['w']} um is below {tech.MIN_WIDTH / 1000} um")
    if length < tech.MIN_LENGTH:
        raise LayoutError(f"l {values['l']} um is below {tech.MIN_LENGTH / 1000} um")
    fingers = values["nf"]
    if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)) or fingers < 1:
        raise LayoutError(f"nf must be a whole number of at least 1, not {fingers!r}")
    dummies = values.get("dummies", 0)
    if isinstance(dummies, bool) or not isinstance(dummies, (int, np.integer)) or dummies < 0:
        raise LayoutError(f"dummies must be a whole number of at least 0, not {dummies!r}")
    return kind, width, length, int(fingers), int(dummies)


class MosGeometry:
    """Every coordinate of one transistor template, in nm, origin at its bottom left.

    The drawing and the junction figures both read this object, so the two
    cannot disagree.
    """

    def __init__(self, kind, params):
        self.kind, self.width, self.length, self.fingers, self.dummies = _check_params(kind, params)
        self.tap = bool(params.get("tap", True))
        # Devices that share a row reserve the dummy strap alike, so that their
        # diffusions start at one height and their implants merge cleanly.
        self.dummy_level = bool(self.dummies) or bool(params.get("dummy_strap", False))
        self.gate_side = params.get("gate_side", "drain")
        if self.gate_side not in GATE_SIDES:
            raise LayoutError(f"gate_side must be 'drain' or 'source', not {self.gate_side!r}")
        # A drain-side device beside source-side ones keeps their gate level
        # free below its source strap, for the same reason.
        self.source_gate_level = self.gate_side == "source" or bool(params.get("source_gate_strap", False))
        self.well = params.get("well", "own") if self.kind == "pfet" else None
        if self.well not in (None, "own", "shared"):
            raise LayoutError(f"well must be 'own' or 'shared', not {self.well!r}")
        if self.well == "own" and not self.tap:
            raise LayoutError("a pfet with its own well needs its n-tap (nwell.4)")
        minimum = tech.to_nm(params.get("min_width", 0), "min_width")

        # Islands along x, left dummies, active, right dummies
        islands = []
        if self.dummies:
            islands.append((self.dummies, True))
        islands.append((self.fingers, False))
        if self.dummies:
            islands.append((self.dummies, True))
        widths = [2 * DIFF_END + n * self.length + (n - 1) * GATE_GAP for n, _ in islands]
        content = sum(widths) + DIFF.space * (len(islands) - 1)
        self.cell_width = max(tech.snap_up(content + 2 * WELL.enclose_pdiff, tech.COLUMN_PITCH),
                              tech.snap_up(minimum, tech.COLUMN_PITCH))
        self.x0 = tech.snap_down((self.cell_width - content) / 2)
        self.x1 = self.x0 + content

        self.islands = []
        self.gates = []
        self.stripes = []
        x = self.x0
        for (count, dummy), island_width in zip(islands, widths):
            self.islands.append((x, x + island_width, dummy))
            left = x
            for k in range(count):
                gate_left = left + (DIFF_END if k == 0 else GATE_GAP)
                self.gates.append(Gate(gate_left, gate_left + self.length, dummy))
                if dummy:
                    role = "DUMMY"
                else:
                    role = "S" if k % 2 == 0 else "D"
                outer = k == 0
                centre = gate_left - CONTACT_OFFSET
                self.stripes.append(Stripe(left, gate_left, centre, role, outer))
                left = gate_left + self.length
            if dummy:
                role = "DUMMY"
            else:
                role = "S" if count % 2 == 0 else "D"
            self.stripes.append(Stripe(left, x + island_width, left + CONTACT_OFFSET, role, True))
            x += island_width + DIFF.space

        # Levels along y, relative to the diffusion bottom
        # The source-side gate level is named SPARE where it is only kept free.
        pitch = tech.STRAP_PITCH
        below = ["S"]
        if self.source_gate_level:
            below.append("G" if self.gate_side == "source" else "SPARE")
        if self.dummy_level:
            below.append("DUMMY")
        if self.tap:
            below.append("B")
        # A tap under the dummy strap keeps licon.9 from the dummy poly contacts.
        # A source-side gate strap leaves one strap pitch empty below it, since
        # a dummy or body strap at the next pitch would raise a long gate's
        # capacitance by a sixth.
        tap_pitch = max(pitch, LICON.size // 2 + LICON.poly_space_pdiff + tech.TAP_HEIGHT // 2)
        gate_pitch = max(2 * pitch, tap_pitch)
        level = {}
        height = -(tech.STRAP_SPACE + tech.STRAP_HEIGHT // 2)
        for k, name in enumerate(below):
            if k:
                previous = below[k - 1]
                if previous in ("G", "SPARE"):
                    height -= gate_pitch
                elif name == "B" and previous == "DUMMY":
                    height -= tap_pitch
                else:
                    height -= pitch
            level[name] = height
        level["D"] = self.width + tech.STRAP_SPACE + tech.STRAP_HEIGHT // 2
        if self.gate_side == "drain":
            level["G"] = level["D"] + pitch

        # Lowest and highest drawn extent fix the origin
        bottom = -IMPLANT.lvtn_enclose_gate
        bottom = min(bottom, level[below[-1]] - tech.STRAP_HEIGHT // 2)
        for name in ("G", "SPARE", "DUMMY"):
            if name in below:
                bottom = min(bottom, level[name] - LICON.size // 2 - NPC_MARGIN)
        if self.tap:
            bottom = min(bottom, level["B"] - tech.TAP_HEIGHT // 2 - IMPLANT.enclose_diff)
        if self.kind == "pfet":
            lowest_diff = level["B"] - tech.TAP_HEIGHT // 2 if self.tap else 0
            bottom = min(bottom, lowest_diff - WELL.enclose_ntap)
        if self.gate_side == "drain":
            top = level["G"] + LICON.size // 2 + NPC_MARGIN
        else:
            top = max(level["D"] + tech.STRAP_HEIGHT // 2, self.width + IMPLANT.lvtn_enclose_gate,
                      self.width + WELL.enclose_pdiff)
        self.y0 = -bottom
        self.level = {name: value + self.y0 for name, value in level.items()}
        self.cell_height = top - bottom
        self.diff_bottom = self.y0
        self.diff_top = self.y0 + self.width
        if self.kind == "pfet":
            well_bottom = (self.level["B"] - tech.TAP_HEIGHT // 2 if self.tap else self.diff_bottom)
            self.well_box = (0, well_bottom - WELL.enclose_ntap,
                             self.cell_width, self.diff_top + WELL.enclose_pdiff)
        else:
            self.well_box = None

    @property
    def size(self):
        return np.array([self.cell_width, self.cell_height])

    def strap_extent(self):
        return tech.STRAP_INSET, self.cell_width - tech.STRAP_INSET


# ----------------------------------------------------------------------------
# Junction areas and perimeters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class FingerJunction:
    """Source and drain of one finger in SPICE units (m2 and m)."""
    area_source:       float
    area_drain:        float
    perimeter_source:  float
    perimeter_drain:   float


@dataclass(frozen=True)
class Junctions:
    """The junctions of one transistor as its template draws them."""
    fingers: tuple

    def _total(self, field):
        return sum(getattr(finger, field) for finger in self.fingers)

    @property
    def area_source(self):
        return self._total("area_source")

    @property
    def area_drain(self):
        return self._total("area_drain")

    @property
    def perimeter_source(self):
        return self._total("perimeter_source")

    @property
    def perimeter_drain(self):
        return self._total("perimeter_drain")

    def __getitem__(self, key):
        names = {"as": "area_source", "ad": "area_drain",
                 "ps": "perimeter_source", "pd": "perimeter_drain"}
        if key not in names:
            raise KeyError(key)
        return getattr(self, names[key])

    def spice(self):
        """Instance parameters for a netlist line."""
        return (f"as={self.area_source:.6g} ad={self.area_drain:.6g} "
                f"ps={self.perimeter_source:.6g} pd={self.perimeter_drain:.6g}")


def junctions_of(geometry):
    """Split each drawn stripe between the gates that border it.

    An outer stripe belongs to its one gate and an inner stripe goes half to
    each of its two. Perimeters run round the whole stripe, gate edges
    included, because the kit's models set permod = 1 and take the gate edge
    back off themselves. Dummy islands are not part of the device.
    """
    area = tech.UNIT_M ** 2
    length = tech.UNIT_M
    width = geometry.width
    shares = []
    for stripe in geometry.stripes:
        if stripe.role == "DUMMY":
            continue
        extent = stripe.right - stripe.left
        share = 1 if stripe.outer else 0.5
        shares.append((stripe.role, extent * width * share, 2 * (extent + width) * share))
    fingers = []
    for k in range(geometry.fingers):
        area_source = area_drain = perimeter_source = perimeter_drain = 0.0
        for role, stripe_area, stripe_perimeter in (shares[k], shares[k + 1]):
            if role == "S":
                area_source += stripe_area * area
                perimeter_source += stripe_perimeter * length
            else:
                area_drain += stripe_area * area
                perimeter_drain += stripe_perimeter * length
        fingers.append(FingerJunction(area_source, area_drain, perimeter_source, perimeter_drain))
    return Junctions(tuple(fingers))


def junction(kind, w, l, nf, dummies=0):
    """Junction areas and perimeters of a transistor as the template draws it."""
    geometry = MosGeometry(kind, {"w": w, "l": l, "nf": nf, "dummies": dummies})
    return junctions_of(geometry)


# ----------------------------------------------------------------------------
# Transistor templates
# ----------------------------------------------------------------------------

def _nets(kind, params):
    nets = {}
    for key in ("d", "g", "s", "b"):
        value = params.get(key)
        if not value:
            raise LayoutError(f"{kind} needs a net for {key}")
        nets[key.upper()] = str(value)
    nets["DUMMY"] = str(params.get("dummy") or nets["B"])
    return nets


def _mos_pins(geometry, nets):
    x0, x1 = geometry.strap_extent()
    names = ["S", "D", "G"]
    if geometry.dummies:
        names.append("DUMMY")
    if geometry.tap:
        names.append("B")
    return {name: strap_pin(name, nets[name], x0, x1, geometry.level[name]) for name in names}


def _draw_mos(geometry, nets):
    drawing = Drawing()
    g = geometry
    body = "nsdm" if g.kind == "nfet" else "psdm"
    strap_low, strap_high = g.strap_extent()
    half_strap = tech.STRAP_HEIGHT // 2
    stripe_net = {"S": nets["S"], "D": nets["D"], "DUMMY": nets["DUMMY"]}

    # Diffusion, implants and threshold
    for left, right, dummy in g.islands:
        drawing.rect("diff", left, g.diff_bottom, right, g.diff_top,
                     nets["DUMMY"] if dummy else None)
    drawing.rect(body, 0, g.diff_bottom - IMPLANT.enclose_diff,
                 g.cell_width, g.diff_top + IMPLANT.enclose_diff)
    drawing.rect("lvtn", 0, g.diff_bottom - IMPLANT.lvtn_enclose_gate,
                 g.cell_width, g.diff_top + IMPLANT.lvtn_enclose_gate)
    if g.kind == "pfet" and g.well == "own":
        drawing.rect("nwell", *g.well_box, nets["B"])

    # Source and drain columns
    contact_low = g.diff_bottom + LICON.diff_enclose_end
    contact_high = g.diff_top - LICON.diff_enclose_end
    cuts = row_of_cuts(contact_low, contact_high, LICON.size, LICON.space)
    mcons = row_of_cuts(contact_low, contact_high, LOCAL.mcon_size, LOCAL.mcon_space)
    li_low = min(cuts[0] - LICON.size // 2 - LI_OVERRUN, mcons[0] - LOCAL.mcon_size // 2)
    li_high = max(cuts[-1] + LICON.size // 2 + LI_OVERRUN, mcons[-1] + LOCAL.mcon_size // 2)
    half_li = LOCAL.width // 2
    half_metal = LOCAL.mcon_size // 2 + METAL.met1_mcon_enclose
    for stripe in g.stripes:
        net = stripe_net[stripe.role]
        for cut in cuts:
            drawing.square("licon1", stripe.centre, cut, LICON.size, net)
        if stripe.role == "DUMMY":
            drawing.rect("li1", stripe.centre - half_li, g.level["DUMMY"] - half_li,
                         stripe.centre + half_li, li_high, net)
            continue
        drawing.rect("li1", stripe.centre - half_li, li_low, stripe.centre + half_li, li_high, net)
        for cut in mcons:
            drawing.square("mcon", stripe.centre, cut, LOCAL.mcon_size, net)
        metal_low = mcons[0] - LOCAL.mcon_size // 2 - METAL.met1_mcon_end
        metal_high = mcons[-1] + LOCAL.mcon_size // 2 + METAL.met1_mcon_end
        if stripe.role == "S":
            metal_low = g.level["S"]
        else:
            metal_high = g.level["D"]
        drawing.rect("met1", stripe.centre - half_metal, metal_low,
                     stripe.centre + half_metal, metal_high, net)

    # Gates tied on a contacted poly bar
    active = [gate for gate in g.gates if not gate.dummy]
    gate_level = g.level["G"]
    half_pad = POLY_PAD // 2
    for gate in active:
        if g.gate_side == "drain":
            drawing.rect("poly", gate.left, g.diff_bottom - POLY.endcap, gate.right,
                         gate_level + half_pad, nets["G"])
        else:
            drawing.rect("poly", gate.left, gate_level - half_pad, gate.right,
                         g.diff_top + POLY.endcap, nets["G"])
    drawing.rect("poly", active[0].left, gate_level - half_pad, active[-1].right,
                 gate_level + half_pad, nets["G"])
    centres = [tech.snap_down((gate.left + gate.right) / 2) for gate in active]
    for centre in centres:
        drawing.square("licon1", centre, gate_level, LICON.size, nets["G"])
        drawing.square("mcon", centre, gate_level, LOCAL.mcon_size, nets["G"])
    half_cut = LICON.size // 2
    drawing.rect("li1", centres[0] - half_cut - LI_OVERRUN, gate_level - LOCAL.width // 2,
                 centres[-1] + half_cut + LI_OVERRUN, gate_level + LOCAL.width // 2, nets["G"])
    drawing.rect("npc", centres[0] - half_cut - NPC_MARGIN, gate_level - half_cut - NPC_MARGIN,
                 centres[-1] + half_cut + NPC_MARGIN, gate_level + half_cut + NPC_MARGIN)

    # Dummies tied to their own strap
    if g.dummies:
        level = g.level["DUMMY"]
        dummies = [gate for gate in g.gates if gate.dummy]
        for gate in dummies:
            centre = tech.snap_down((gate.left + gate.right) / 2)
            drawing.rect("poly", gate.left, level - half_cut - LICON.poly_enclose, gate.right,
                         g.diff_top + POLY.endcap, nets["DUMMY"])
            drawing.square("licon1", centre, level, LICON.size, nets["DUMMY"])
        dummy_stripes = [stripe for stripe in g.stripes if stripe.role == "DUMMY"]
        li_left = dummy_stripes[0].centre - LOCAL.width // 2
        li_right = dummy_stripes[-1].centre + LOCAL.width // 2
        draw_contact_row(drawing, li_left, li_right, level, nets["DUMMY"], licons=False)
        dummy_centres = [tech.snap_down((gate.left + gate.right) / 2) for gate in dummies]
        drawing.rect("npc", dummy_centres[0] - half_cut - NPC_MARGIN, level - half_cut - NPC_MARGIN,
                     dummy_centres[-1] + half_cut + NPC_MARGIN, level + half_cut + NPC_MARGIN)

    # Straps
    for name in ("S", "D", "G") + (("DUMMY",) if g.dummies else ()):
        drawing.rect("met1", strap_low, g.level[name] - half_strap, strap_high,
                     g.level[name] + half_strap, nets[name])

    # Body tap
    if g.tap:
        draw_tap_strip(drawing, "ptap" if g.kind == "nfet" else "ntap", g.x0, g.x1, g.level["B"],
                       nets["B"], strap=(strap_low, strap_high), implant=(0, g.cell_width))
    return drawing


def _mos_template(kind):
    cellname = f"{kind}_01v8_lvt"

    def bbox(params):
        geometry = MosGeometry(kind, params)
        return np.array([[0, 0], geometry.size])

    def pins(params):
        return _mos_pins(MosGeometry(kind, params), _nets(kind, params))

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        geometry = MosGeometry(kind, params)
        nets = _nets(kind, params)
        drawing = _draw_mos(geometry, nets)
        return make_instance(cellname, drawing, _mos_pins(geometry, nets), geometry.size,
                             name, shape, pitch, transform, dict(params))

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate,
                               name=cellname)


nfet_01v8_lvt = _mos_template("nfet")
pfet_01v8_lvt = _mos_template("pfet")


# ----------------------------------------------------------------------------
# Tap strips
# ----------------------------------------------------------------------------

def _tap_geometry(kind, params):
    length = tech.to_nm(params.get("length", 0), "length")
    shortest = LICON.size + 2 * LICON.tap_enclose_end
    if length < shortest:
        raise LayoutError(f"a tap strip needs at least {shortest / 1000} um, not {length / 1000} um")
    if not params.get("net"):
        raise LayoutError(f"{kind} needs a net")
    if kind == "ntap" and params.get("well", False):
        margin = max(WELL.enclose_ntap, tech.snap_up((WELL.width - tech.TAP_HEIGHT) / 2))
    else:
        margin = IMPLANT.enclose_diff
    width = length + 2 * margin
    height = tech.TAP_HEIGHT + 2 * margin
    return length, margin, np.array([width, height])


def _tap_template(kind):
    def bbox(params):
        return np.array([[0, 0], _tap_geometry(kind, params)[2]])

    def layout(params):
        length, margin, size = _tap_geometry(kind, params)
        net = str(params["net"])
        drawing = Drawing()
        centre = size[1] // 2
        strap = draw_tap_strip(drawing, kind, margin, margin + length, centre, net)
        if kind == "ntap" and params.get("well", False):
            drawing.rect("nwell", 0, 0, size[0], size[1], net)
        pins = {"TAP": strap_pin("TAP", net, strap[0], strap[1], centre)}
        return drawing, pins, size

    def pins(params):
        return layout(params)[1]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        drawing, pin_map, size = layout(params)
        return make_instance(kind, drawing, pin_map, size, name, shape, pitch, transform,
                             dict(params))

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=kind)


ptap = _tap_template("ptap")
ntap = _tap_template("ntap")


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

def _ring_size(params):
    width = tech.to_nm(params.get("width", 0), "width")
    height = tech.to_nm(params.get("height", 0), "height")
    smallest = 2 * (LICON.size + LICON.space)
    if width < smallest or height < smallest:
        raise LayoutError(f"a guard ring needs an inner size of at least {smallest / 1000} um")
    if not params.get("net"):
        raise LayoutError("a guard ring needs a net")
    return width, height


def _ring_layout(params):
    """A closed ptap ring whose inner edge starts at the origin."""
    width, height = _ring_size(params)
    net = str(params["net"])
    ring = RING_WIDTH
    half = ring // 2
    outer = ring + IMPLANT.enclose_diff
    drawing = Drawing()

    # Tap and implant, four sides each
    sides = [(-ring, -ring, width + ring, 0), (-ring, height, width + ring, height + ring),
             (-ring, 0, 0, height), (width, 0, width + ring, height)]
    for side in sides:
        drawing.rect("tap", *side, net)
    grow = IMPLANT.enclose_diff
    implants = [(-outer, -outer, width + outer, grow), (-outer, height - grow, width + outer, height + outer),
                (-outer, -outer, grow, height + outer), (width - grow, -outer, width + outer, height + outer)]
    for side in implants:
        drawing.rect("psdm", *side)

    # Contacts along each side
    li_half = LOCAL.width // 2
    li_outer = half + li_half
    reach = li_outer - LOCAL.licon_enclose_end - LICON.size // 2
    for centre in (-half, height + half):
        for cut in row_of_cuts(-reach - LICON.size // 2, width + reach + LICON.size // 2,
                               LICON.size, LICON.space):
            drawing.square("licon1", cut, centre, LICON.size, net)
        for cut in row_of_cuts(-li_outer, width + li_outer, LOCAL.mcon_size, LOCAL.mcon_space):
            drawing.square("mcon", cut, centre, LOCAL.mcon_size, net)
    side_low = -half + LICON.size // 2 + LICON.space
    side_mcon_low = -half + LOCAL.mcon_size // 2 + LOCAL.mcon_space
    for centre in (-half, width + half):
        for cut in row_of_cuts(side_low, height - side_low, LICON.size, LICON.space):
            drawing.square("licon1", centre, cut, LICON.size, net)
        for cut in row_of_cuts(side_mcon_low, height - side_mcon_low, LOCAL.mcon_size,
                               LOCAL.mcon_space):
            drawing.square("mcon", centre, cut, LOCAL.mcon_size, net)

    # Li and met1 rings
    for layer, span in (("li1", LOCAL.width), ("met1", tech.STRAP_HEIGHT)):
        a = half + span // 2
        b = half - span // 2
        drawing.rect(layer, -a, -a, width + a, -b, net)
        drawing.rect(layer, -a, height + b, width + a, height + a, net)
        drawing.rect(layer, -a, -b, -b, height + b, net)
        drawing.rect(layer, width + b, -b, width + a, height + b, net)

    a = half + tech.STRAP_HEIGHT // 2
    pins = {
        "BOTTOM": strap_pin("BOTTOM", net, -a, width + a, -half),
        "TOP":    strap_pin("TOP", net, -a, width + a, height + half),
    }
    box = np.array([[-outer, -outer], [width + outer, height + outer]])
    return drawing, pins, box


def _ring_template():
    def bbox(params):
        return _ring_layout(params)[2]

    def pins(params):
        return _ring_layout(params)[1]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        drawing, pin_map, box = _ring_layout(params)
        return make_instance("guard_ring", drawing, pin_map, box[1] - box[0], name, shape,
                             pitch, transform, dict(params))

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate,
                               name="guard_ring")


guard_ring = _ring_template()

TEMPLATES = {
    "nfet_01v8_lvt": nfet_01v8_lvt,
    "pfet_01v8_lvt": pfet_01v8_lvt,
    "ptap":          ptap,
    "ntap":          ntap,
    "guard_ring":    guard_ring,
}
