# ============================================================================
# integrator.py    integrator predictions, budget and bias windows
# ============================================================================

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

from nilwatt.design import CELLS, load_cell, load_design
from nilwatt.devices.lookup import DeviceTables, pair_av
from nilwatt.devices.tables import FOLDER, file_name, read_table
from nilwatt.equations import offset
from nilwatt.netlist.render import junction
from nilwatt.sizing.model import (COX_F_UM2, GATE_SHARE, LIMITS, MODELS, WINDOW_UT, Figure, Size, SizingError,
                                  corners_of, density, device_sigma, diode_voltage, number, run_words, sizes_of,
                                  slope_factor, thermal_voltage)

CELL = CELLS / "adsm_integrator.toml"
GDS  = Path("build/gds/adsm_integrator.gds")

NOMINAL  = "tt"
PRINTED  = ("tt", "ss_cold_low", "ff_hot_high")
WINDOWED = ("ss_cold_low", "ff_hot_high")

# Gm A = 0.8 IB at the amplitude A of the design point
GM_SHARE   = 0.8
M_TARGET   = 1 / 3
BUDGET_IB  = (12.0, 16.0)
CMFB_IB    = 4.0
SETTLE_TO  = 0.02

BUDGET_ROWS = ("integrator_budget", "cmfb_budget")

# The body table holds |VSB| from -0.2 to 0.4 V at a |VDS| of 0.2 V.
FORWARD_LIMIT = 0.2
REVERSE_LIMIT = 0.4

# signoff rows read back
GM_ROWS      = ("integrator_gm_nominal", "integrator_gm")
GAIN_ROW     = "integrator_gain"
CM_ROW       = "integrator_cm_offset"
CURRENT_ROWS = ("integrator_current_nominal", "integrator_current")
SETTLING_ROW = "integrator_cm_settling"
MISMATCH_ROW = "integrator_offset_mismatch"
AREA_FIGURE  = "adsm_integrator.area_um2"
LOOP_GAIN_ROW  = "integrator_gain_loop"
LEVEL_ROW      = "integrator_level_mismatch"
COMPARATOR_ROW = "comparator_offset_mismatch"

# Side A of each device as the models assume it: kind, drain, gate, source
# and bulk. Side B is its mirror, and a device without a twin has none.
TOPOLOGY = {
    "MIB":  ("nfet", "IB",   "IB",  "VSS", "VSS"),
    "MKY":  ("nfet", "Y",    "IB",  "VSS", "VSS"),
    "MKX":  ("nfet", "X",    "IB",  "VSS", "VSS"),
    "MK3":  ("nfet", "G3",   "IB",  "VSS", "VSS"),
    "M3R":  ("pfet", "G3",   "G3",  "VDD", "VDD"),
    "MH1":  ("pfet", "S1",   "Y",   "VDD", "Y"),
    "M1RA": ("pfet", "NY",   "G3",  "S1",  "INP"),
    "MNY":  ("nfet", "NY",   "NY",  "VSS", "VSS"),
    "MZY":  ("nfet", "ZY",   "NY",  "VSS", "VSS"),
    "MPZY": ("pfet", "ZY",   "ZY",  "VDD", "ZY"),
    "MPY":  ("pfet", "Y",    "ZY",  "VDD", "ZY"),
    "MHS":  ("pfet", "S",    "X",   "VDD", "X"),
    "M3S":  ("pfet", "NX",   "G3",  "S",   "VDD"),
    "MNX":  ("nfet", "NX",   "NX",  "VSS", "VSS"),
    "MZX":  ("nfet", "ZX",   "NX",  "VSS", "VSS"),
    "MPZX": ("pfet", "ZX",   "ZX",  "VDD", "ZX"),
    "MPX":  ("pfet", "X",    "ZX",  "VDD", "ZX"),
    "M1A":  ("pfet", "DA",   "G3",  "S1",  "INP"),
    "M2A":  ("pfet", "DA",   "G3",  "S",   "INP"),
    "M3A":  ("pfet", "DA",   "G3",  "S",   "INP"),
    "MBR":  ("pfet", "BL",   "G3",  "S",   "VDD"),
    "MBD":  ("nfet", "BL",   "BL",  "VSS", "VSS"),
    "MBA":  ("nfet", "DA",   "BL",  "VSS", "VSS"),
    "M4A":  ("nfet", "DA",   "DA",  "VSS", "VSS"),
    "M5A":  ("nfet", "OUTP", "DA",  "VSS", "VSS"),
    "M6A":  ("pfet", "OUTP", "GP",  "VDD", "GP"),
    "M7A":  ("pfet", "NC",   "G3",  "S",   "OUTP"),
    "M8":   ("nfet", "NC",   "NC",  "VSS", "VSS"),
    "M9":   ("nfet", "GP",   "NC",  "VSS", "VSS"),
    "M10":  ("pfet", "GP",   "GP",  "VDD", "GP"),
}
TWINS  = {"M1RA", "M1A", "M2A", "M3A", "MBA", "M4A", "M5A", "M6A", "M7A"}
MIRROR = {"INP": "INN", "DA": "DB", "OUTP": "OUTN"}
MIRROR.update({value: key for key, value in MIRROR.items()})


def twin(name: str) -> str:
    return name[:-1] + "B"


def label(name: str) -> str:
    return f"{name}/B" if name in TWINS else name


def check_topology(cell: dict) -> dict:
    """{device name: device} of the cell, once each device and its twin match TOPOLOGY."""
    devices = {device["name"]: device for device in cell["devices"]}
    for name, (kind, *nets) in TOPOLOGY.items():
        pairs = [(name, nets)]
        if name in TWINS:
            pairs.append((twin(name), [MIRROR.get(net, net) for net in nets]))
        for one, expected in pairs:
            device = devices.get(one)
            if device is None:
                raise SizingError(f"the integrator's device table has no {one}")
            found = [device["drain"], device["gate"], device["source"], device["bulk"]]
            if device["kind"] != kind or found != expected:
                raise SizingError(f"{one} is {device['kind']} on {' '.join(found)} in the device table, where "
                                  f"the models take {kind} on {' '.join(expected)} (drain, gate, source, bulk)")
            if device["size"] != devices[name]["size"]:
                raise SizingError(f"{one} and {name} take different sizes in the device table")
    return devices


# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------

def transconductance(gmb, currents) -> float:
    """Gm in S of one side's devices, each of gmb/ID in 1/V carrying its current in A.

    The sources of every group are held by their loops, so a well moved by
    vid/2 moves each current by gmb vid/2 and the difference of the sides
    by the sum of gmb I.
    """
    return sum(k * current for k, current in zip(gmb, currents))


def tailed_share(currents) -> float:
    """m of eq. 12, the tailed devices' current over the side's total."""
    total = sum(currents)
    if not total > 0:
        raise SizingError("the transconductor carries no current")
    return currents[0] / total


def loop_frequency(k, pull_up, c1) -> float:
    """Unity-gain frequency in Hz of the common-mode loop, g_cm = k I_pullup over C1."""
    return k * pull_up / (2 * math.pi * c1)


def phase_margin(unity_hz, poles_hz) -> float:
    """Phase margin in degrees of a loop with its dominant pole on C1 and these further poles."""
    return 90.0 - sum(math.degrees(math.atan(unity_hz / pole)) for pole in poles_hz)


def settling_time(unity_hz, fraction=SETTLE_TO) -> float:
    """Time in s for a single-pole loop to come within fraction of its step."""
    return math.log(1 / fraction) / (2 * math.pi * unity_hz)


def offset_sigma(terms) -> float:
    """Input offset sigma in V from terms [(weight, AV in mV um, W in um, L in um)].

    Each weight refers one matched pair's threshold spread to the input, gm
    over Gm for an input group and (gm/ID) I over Gm for a mirror or bleed,
    doubled in variance where each side has a pair of its own.
    """
    variance = 0.0
    for weight, av, width, length in terms:
        variance += (weight * av * 1e-3) ** 2 / (width * length)
    return math.sqrt(variance)


def footprint(kind, size: Size, ring_um) -> float:
    """Drawn area in um2 of one device: each part a row of its fingers and two dummies in a ring.

    The row is the gates and the diffusions that the netlist's junctions
    draw, each shared one split between its two fingers, and the ring adds
    ring_um on each side. The routing is left out.
    """
    drawn = junction(kind, size.w, size.l, size.nf + 2, 0)
    diffusion = sum(finger.area_source + finger.area_drain for finger in drawn.fingers) * 1e12 / size.w
    length = (size.nf + 2) * size.l + diffusion
    return size.parts * (length + 2 * ring_um) * (size.w + 2 * ring_um)


def ring_allowance() -> float:
    """Clearance and ring width in um that the layout library draws around a device."""
    from nilwatt.layout.primitives import RING_CLEARANCE, RING_WIDTH
    return (RING_CLEARANCE + RING_WIDTH) * 1e-3


def gds_area(path: Path) -> float:
    """Area in um2 of the bounding box of a GDS file's top cell."""
    import klayout.db as kdb

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SizingError(f"{path} does not read as GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SizingError(f"{path} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    return box.width() * box.height()


# ----------------------------------------------------------------------------
# Integrator
# ----------------------------------------------------------------------------

class Integrator:
    """The integrator's sizes, bias, corners and device tables, read once."""

    def __init__(self, design: dict, cell: dict, corners: dict, folder: Path = FOLDER):
        self.devices = check_topology(cell)
        self.sizes = sizes_of(design, "integrator")
        missing = sorted({device["size"] for device in self.devices.values()} - set(self.sizes))
        if missing:
            raise SizingError(f"[integrator.sizes] has no {', '.join(missing)}")
        point, table = design.get("point"), design.get("integrator")
        self.ib = number(point, "ib_na", "point") * 1e-9
        self.c1 = number(point, "c1_pf", "point") * 1e-12
        self.input_offset = number(table, "input_cm_offset_v", "integrator")
        self.amplitude = number(table, "amplitude_mv", "integrator") * 1e-3
        self.corners = corners
        self.folder = Path(folder)
        self.tables = {kind: DeviceTables(model, self.folder) for kind, model in MODELS.items()}
        self.slopes = read_table(self.folder / file_name("slope_factor"), "slope_factor")

    def size(self, name: str) -> Size:
        return self.sizes[self.devices[name]["size"]]

    def slope_factor(self, kind, corner, length) -> float:
        return slope_factor(self.slopes, kind, corner, length)

    def ratio(self, one: str, other: str) -> float:
        return self.size(one).ratio / self.size(other).ratio

    def corner(self, name: str):
        if name not in self.corners:
            raise SizingError(f"the limits have no corner {name}; there are {', '.join(self.corners)}")
        return self.corners[name]

    @property
    def target_gm(self) -> float:
        return GM_SHARE * self.ib / self.amplitude

    def area(self) -> float:
        ring = ring_allowance()
        return sum(footprint(device["kind"], self.sizes[device["size"]], ring)
                   for device in self.devices.values())


# ----------------------------------------------------------------------------
# Node voltages
# ----------------------------------------------------------------------------

def well_density(tables: DeviceTables, corner, length, vsg, vsb, figure="id_w_a_um") -> float:
    return tables.with_well(figure, corner.process, corner.temp, length, vsg, vsb)


def bisect(carried, low, high, current, rising=True) -> tuple:
    """(voltage, rail) where carried(voltage) equals current between low and high.

    rail is "low" or "high" where the current lies past what either end gives.
    """
    ends = carried(low), carried(high)
    least, most = (ends if rising else ends[::-1])
    if current <= least:
        return (low, "low") if rising else (high, "high")
    if current >= most:
        return (high, "high") if rising else (low, "low")
    for _ in range(60):
        middle = (low + high) / 2
        below = carried(middle) < current
        low, high = (middle, high) if below == rising else (low, middle)
    return (low + high) / 2, ""


def source_node(tables, corner, gate, members, current) -> tuple:
    """(source voltage, rail) of a loop-held source node whose pfets [(Size, well, shift)] carry current.

    shift is a rise of the device's threshold in V, which takes as much off
    its |VGS|.
    """
    wells = [well for _, well, _ in members]
    low = max(gate, max(wells) - REVERSE_LIMIT)
    high = min(corner.vdd, min(wells) + FORWARD_LIMIT, gate + 0.6)

    def carried(source):
        return sum(size.width * well_density(tables, corner, size.l, max(source - gate - shift, 0.0), well - source)
                   for size, well, shift in members)

    return bisect(carried, low, high, current)


def tied_diode(tables, corner, sizes, current) -> tuple:
    """(|VGS|, rail) of a pfet diode whose well is on its gate, within the body table's forward range."""
    def carried(vsg):
        return sum(size.width * well_density(tables, corner, size.l, vsg, -vsg) for size in sizes)

    return bisect(carried, 0.0, FORWARD_LIMIT, current)


# ----------------------------------------------------------------------------
# Operating point and windows
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    devices: str
    kind:    str
    vgs:     float
    vds:     float
    current: float
    ut:      float
    rail:    str = ""

    @property
    def saturated(self) -> bool:
        return self.vds >= WINDOW_UT * self.ut

    @property
    def judged(self) -> bool:
        """False where a node of the device sits at an end of the tables, which leaves its bias unknown."""
        return not self.rail

    @property
    def misses(self) -> bool:
        return self.judged and not self.saturated


@dataclass(frozen=True)
class OperatingPoint:
    corner:   object
    ut:       float
    nodes:    dict
    currents: dict
    rails:    dict
    gmb:      dict
    gm_id:    dict
    windows:  tuple

    def window(self, devices: str) -> Window:
        return next(row for row in self.windows if row.devices == devices)


def solve(model: Integrator, corner_name: str, shifts=None) -> OperatingPoint:
    """Node voltages, currents and windows of one corner at zero input, from the tables.

    shifts raises the threshold of named devices by so many V, on both sides
    where a device has a twin, for the spread of the level under mismatch.
    A mirror's copy then changes by exp(-shift/(n UT)).
    """
    corner = model.corner(corner_name)
    nfet, pfet = model.tables["nfet"], model.tables["pfet"]
    size, vdd, ut = model.size, corner.vdd, thermal_voltage(corner.temp)
    inputs = vdd - model.input_offset
    shifts = shifts or {}
    rails = {}

    def strength(name):
        shift = shifts.get(name, 0.0)
        if not shift:
            return 1.0
        return math.exp(-shift / (model.slope_factor(model.devices[name]["kind"], corner, size(name).l) * ut))

    def ratio(copy, reference):
        return model.ratio(copy, reference) * strength(copy) / strength(reference)

    # copies of IB, each loop's mirror ratio taken out
    i_g3 = model.ib * ratio("MK3", "MIB")
    i_y = model.ib * ratio("MKY", "MIB") / (ratio("MZY", "MNY") * ratio("MPY", "MPZY"))
    i_x = model.ib * ratio("MKX", "MIB") / (ratio("MZX", "MNX") * ratio("MPX", "MPZX"))

    # gate reference and the two source nodes
    vsg3, rails["G3"] = diode_voltage(pfet, corner, [size("M3R")], i_g3)
    g3 = vdd - vsg3 - shifts.get("M3R", 0.0)
    s, rails["S"] = source_node(pfet, corner, g3, [(size("M3S"), vdd, shifts.get("M3S", 0.0))], i_x)
    s1, rails["S1"] = source_node(pfet, corner, g3, [(size("M1RA"), inputs, shifts.get("M1RA", 0.0)),
                                                      (size("M1RB"), inputs, shifts.get("M1RA", 0.0))], i_y)

    # transconductor, bleed and output branch
    def on_source(name, source, well, figure="id_w_a_um"):
        vsg = max(source - g3 - shifts.get(name, 0.0), 0.0)
        value = well_density(pfet, corner, size(name).l, vsg, well - source, figure)
        return value * size(name).width if figure == "id_w_a_um" else value

    currents = {"MIB": model.ib, "MK3": i_g3, "M3R": i_g3, "MKY": i_y * ratio("MZY", "MNY") * ratio("MPY", "MPZY"),
                "MKX": i_x * ratio("MZX", "MNX") * ratio("MPX", "MPZX"),
                "M1RA": on_source("M1RA", s1, inputs), "M3S": on_source("M3S", s, vdd),
                "M1A": on_source("M1A", s1, inputs), "M2A": on_source("M2A", s, inputs),
                "M3A": on_source("M3A", s, inputs), "MBR": on_source("MBR", s, vdd)}
    for name, source in (("MNY", "M1RA"), ("MNX", "M3S")):
        currents[name] = currents[source] * (2 if name == "MNY" else 1)
    currents["MZY"] = currents["MPZY"] = currents["MNY"] * ratio("MZY", "MNY")
    currents["MPY"] = currents["MZY"] * ratio("MPY", "MPZY")
    currents["MZX"] = currents["MPZX"] = currents["MNX"] * ratio("MZX", "MNX")
    currents["MPX"] = currents["MZX"] * ratio("MPX", "MPZX")
    currents["MBD"] = currents["MBR"]
    currents["MBA"] = currents["MBR"] * ratio("MBA", "MBD")
    drain = currents["M1A"] + currents["M2A"] + currents["M3A"]
    currents["M4A"] = drain - currents["MBA"]
    if not currents["M4A"] > 0:
        raise SizingError(f"the bleed takes {currents['MBA'] * 1e9:.3g} nA off DA at {corner.name}, "
                          f"where the transconductor gives {drain * 1e9:.3g} nA")
    currents["M5A"] = currents["M4A"] * ratio("M5A", "M4A")

    # common mode: the sense current that makes the pull-up equal the output branch
    loop = ratio("M9", "M8") * ratio("M6A", "M10")
    currents["M6A"] = currents["M5A"]
    currents["M10"] = currents["M9"] = currents["M6A"] / ratio("M6A", "M10")
    currents["M8"] = currents["M9"] / ratio("M9", "M8")
    currents["M7A"] = currents["M5A"] / (2 * loop)
    out, rails["OUTP"] = bisect(lambda level: on_source("M7A", s, level), max(0.0, s - FORWARD_LIMIT),
                                min(vdd, s + REVERSE_LIMIT), currents["M7A"], rising=False)

    # headers of the source nodes
    currents["MH1"] = 2 * (currents["M1RA"] + currents["M1A"])
    currents["MHS"] = (currents["M3S"] + 2 * (currents["M2A"] + currents["M3A"] + currents["M7A"])
                       + currents["MBR"])

    # diode and header nodes
    nodes = {"IB": diode_voltage(nfet, corner, [size("MIB")], model.ib)[0], "G3": g3, "S": s, "S1": s1,
             "OUTP": out, "INP": inputs}
    for node, name in (("NY", "MNY"), ("NX", "MNX"), ("BL", "MBD"), ("DA", "M4A"), ("NC", "M8")):
        nodes[node], rails[node] = diode_voltage(nfet, corner, [size(name)], currents[name])
    for node, name in (("ZY", "MPZY"), ("ZX", "MPZX"), ("GP", "M10"), ("Y", "MH1"), ("X", "MHS")):
        vsg, rails[node] = tied_diode(pfet, corner, [size(name)], currents[name])
        nodes[node] = vdd - vsg
    nodes["VDD"], nodes["VSS"] = vdd, 0.0

    # gmb/ID and gm/ID of the devices that set Gm, the offset and the loop's poles
    gmb = {"M1A": on_source("M1A", s1, inputs, "gmb_id_per_v"), "M2A": on_source("M2A", s, inputs, "gmb_id_per_v"),
           "M3A": on_source("M3A", s, inputs, "gmb_id_per_v"), "M7A": on_source("M7A", s, out, "gmb_id_per_v"),
           "M10": well_density(pfet, corner, size("M10").l, vdd - nodes["GP"], nodes["GP"] - vdd, "gmb_id_per_v")}
    gm_id = {name: on_source(name, source, inputs, "gm_id_per_v")
             for name, source in (("M1A", s1), ("M2A", s), ("M3A", s))}
    gm_id["M10"] = well_density(pfet, corner, size("M10").l, vdd - nodes["GP"], nodes["GP"] - vdd, "gm_id_per_v")
    for name, gate, drain_node in (("M4A", "DA", "DA"), ("M5A", "DA", "OUTP"), ("MBA", "BL", "DA"),
                                   ("M8", "NC", "NC")):
        vds = min(max(nodes[drain_node], nfet.gm_id.values["vds_v"][0]), nfet.gm_id.values["vds_v"][-1])
        gm_id[name] = nfet.at("gm_id_per_v", corner.process, corner.temp, size(name).l, nodes[gate], vds)

    # windows
    rows = []
    for name, (kind, drain_net, gate_net, source_net, _) in TOPOLOGY.items():
        vgs = abs(nodes[gate_net] - nodes[source_net])
        vds = abs(nodes[drain_net] - nodes[source_net])
        rail = next((f"{net} at the {rails[net]} end" for net in (gate_net, source_net, drain_net)
                     if rails.get(net)), "")
        rows.append(Window(label(name), kind, vgs, vds, currents[name], ut, rail))
    return OperatingPoint(corner, ut, nodes, currents, rails, gmb, gm_id, tuple(rows))


# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Budget:
    transconductor: float
    output:         float
    bleed:          float
    sense:          float
    integrator:     float
    cmfb:           float

    @property
    def supply(self) -> float:
        return self.integrator + self.cmfb


@dataclass(frozen=True)
class Prediction:
    point:     OperatingPoint
    gm:        float
    m:         float
    budget:    Budget
    cm_offset: float
    unity_hz:  float
    poles_hz:  tuple
    margin:    float
    settling:  float
    sigma:     float
    terms:     dict
    gain:      float = math.nan
    level:     dict  = None

    @property
    def level_sigma(self) -> float:
        return math.sqrt(sum(value ** 2 for value in self.level.values()))


def budget_of(point: OperatingPoint) -> Budget:
    """Branch currents in A, the integrator's and the CMFB's supply apart; IB itself is left out."""
    current = point.currents
    side = current["M1A"] + current["M2A"] + current["M3A"]
    integrator = (current["M3R"] + current["MH1"] + current["MHS"] - 2 * current["M7A"] + current["MPY"]
                  + current["MPZY"] + current["MPX"] + current["MPZX"] + 2 * current["M6A"])
    cmfb = 2 * current["M7A"] + current["M10"]
    return Budget(side, current["M5A"], current["MBR"], 2 * current["M7A"], integrator, cmfb)


def offset_terms(model: Integrator, point: OperatingPoint) -> dict:
    """{group: (weight, AV, W, L)} of the offset sigma at one corner."""
    corner = point.corner
    avp = pair_av(MODELS["pfet"], corner.process, corner.temp, model.folder)
    avn = pair_av(MODELS["nfet"], corner.process, corner.temp, model.folder)
    current, gm_id = point.currents, point.gm_id
    gm = transconductance([point.gmb[name] for name in ("M1A", "M2A", "M3A")],
                          [current[name] for name in ("M1A", "M2A", "M3A")])
    terms = {}
    for name in ("M1A", "M2A", "M3A"):
        terms[label(name)] = (gm_id[name] * current[name] / gm, avp, model.size(name).width, model.size(name).l)

    # each side's M4 and M5 are a pair of their own, so their variance counts twice
    mirror = math.sqrt(2) * gm_id["M4A"] * current["M4A"] / gm
    terms["M4/M5"] = (mirror, avn, model.size("M4A").width, model.size("M4A").l)
    terms["MBA/B"] = (gm_id["MBA"] * current["MBA"] / gm, avn, model.size("MBA").width, model.size("MBA").l)
    return terms


def loop_gain(model: Integrator, prediction) -> float:
    """In-loop DC gain, Gm over the conductance of M5 and M6 at the level where the feedback puts the output.

    Each device's gds is its current times gm/ID over gm/gds from the gm/ID
    table at its |VDS|. The pull-up's well sits on its gate, so it is read
    at the |VGS| that carries its current density with the well on the
    source, which the table holds.
    """
    point = prediction.point
    corner, nodes, currents = point.corner, point.nodes, point.currents
    nfet, pfet = model.tables["nfet"], model.tables["pfet"]

    def clamp(vds, tables):
        ends = tables.gm_id.values["vds_v"]
        return min(max(vds, ends[0]), ends[-1])

    sink, pull_up = model.size("M5A"), model.size("M6A")
    vds5 = clamp(nodes["OUTP"], nfet)
    conductance = currents["M5A"] * (nfet.at("gm_id_per_v", corner.process, corner.temp, sink.l, nodes["DA"], vds5)
                                     / nfet.at("gm_gds", corner.process, corner.temp, sink.l, nodes["DA"], vds5))
    vds6 = clamp(corner.vdd - nodes["OUTP"], pfet)
    vgs6 = pfet.vgs_for(currents["M6A"] / pull_up.width, corner.process, corner.temp, pull_up.l, vds6)
    conductance += currents["M6A"] * (pfet.at("gm_id_per_v", corner.process, corner.temp, pull_up.l, vgs6, vds6)
                                      / pfet.at("gm_gds", corner.process, corner.temp, pull_up.l, vgs6, vds6))
    return prediction.gm / conductance


def level_terms(model: Integrator, corner_name: str) -> dict:
    """{device: sigma of the output level in V} that each device's threshold mismatch gives at one corner.

    Each device's threshold moves by its own sigma from AV, on both sides
    where it has a twin, and the level's change is read from the model. A
    twin pair's sides are independent, so the pair counts its change over
    the square root of 2.
    """
    corner = model.corner(corner_name)
    base = solve(model, corner_name).nodes["OUTP"]
    terms = {}
    for name in TOPOLOGY:
        kind = model.devices[name]["kind"]
        av = pair_av(MODELS[kind], corner.process, corner.temp, model.folder)
        sigma = device_sigma(av, model.size(name).width, model.size(name).l)
        moved = solve(model, corner_name, {name: sigma}).nodes["OUTP"] - base
        terms[label(name)] = abs(moved) / (math.sqrt(2) if name in TWINS else 1.0)
    return terms


def predict(model: Integrator, corner_name: str) -> Prediction:
    """Gm, m, currents, common mode, loop and offset of one corner."""
    point = solve(model, corner_name)
    current, sizes = point.currents, model.size
    names = ("M1A", "M2A", "M3A")
    gm = transconductance([point.gmb[name] for name in names], [current[name] for name in names])
    gm *= model.ratio("M5A", "M4A")

    # loop poles at NC and GP, each a diode's gm over the gate area on its node
    unity = loop_frequency(point.gmb["M7A"], current["M6A"], model.c1)
    gates_nc = sum(sizes(name).area for name in ("M8", "M9"))
    gates_gp = sum(sizes(name).area for name in ("M10", "M6A", "M6B"))
    share = COX_F_UM2 * GATE_SHARE
    poles = (point.gm_id["M8"] * current["M8"] / (2 * math.pi * share * gates_nc),
             (point.gm_id["M10"] + point.gmb["M10"]) * current["M10"] / (2 * math.pi * share * gates_gp))
    terms = offset_terms(model, point)
    prediction = Prediction(
        point     = point,
        gm        = gm,
        m         = tailed_share([current[name] for name in names]),
        budget    = budget_of(point),
        cm_offset = point.corner.vdd - point.nodes["OUTP"],
        unity_hz  = unity,
        poles_hz  = poles,
        margin    = phase_margin(unity, poles),
        settling  = settling_time(unity),
        sigma     = offset_sigma(terms.values()),
        terms     = terms,
        level     = level_terms(model, corner_name),
    )
    return dataclasses.replace(prediction, gain=loop_gain(model, prediction))


# ----------------------------------------------------------------------------
# Sign-off figures
# ----------------------------------------------------------------------------

def signoff_figures(run, corner: str) -> dict:
    """{figure: Figure} of one corner from a read run, each a value or the words that say why there is none."""
    names = ("gm", "gain", "cm_offset", "current", "settling", "sigma", "area", "gain_loop", "level_sigma",
             "comparator_sigma")
    if run is None:
        return {name: Figure(reason="no signoff run read") for name in names}

    def row(*rows):
        for name in rows:
            value = run.value(name, corner)
            if value is not None:
                return Figure(value)
        return Figure(reason=f"not in this run: it has no {rows[0]} at {corner}")

    sigma = run.sigma(MISMATCH_ROW, corner)
    sigma = Figure(sigma[1], sigma[0]) if sigma else Figure(reason=f"not in this run: it has no samples of "
                                                                   f"{MISMATCH_ROW} at {corner}")
    if run.kind != "run":
        area = Figure(reason="not in a signoff sim folder, which records no area")
    else:
        value = run.figure(AREA_FIGURE)
        area = Figure(value) if value is not None else Figure(reason=f"not in this run: it records no {AREA_FIGURE}")
    count, level = run.spread(LEVEL_ROW, corner)
    level = Figure(level * 1e3, f"{count} samples") if level is not None else Figure(
        reason=f"not in this run: {LEVEL_ROW} has {count} samples at {corner}")
    comparator = run.sigma(COMPARATOR_ROW, corner)
    comparator = Figure(comparator[1], comparator[0]) if comparator else Figure(
        reason=f"not in this run: it has no samples of {COMPARATOR_ROW} at {corner}")
    return {"gm": row(*GM_ROWS), "gain": row(GAIN_ROW), "cm_offset": row(CM_ROW), "current": row(*CURRENT_ROWS),
            "settling": row(SETTLING_ROW), "sigma": sigma, "area": area, "gain_loop": row(LOOP_GAIN_ROW),
            "level_sigma": level, "comparator_sigma": comparator}


# ----------------------------------------------------------------------------
# Printed tables
# ----------------------------------------------------------------------------

def prediction_lines(model: Integrator, predictions: dict, figures: dict) -> list:
    lines = [f"{'corner':<13}{'figure':<22}{'nilwatt size':<15}ngspice"]
    for name, prediction in predictions.items():
        found = figures[name]
        rows = (("Gm", f"{prediction.gm * 1e9:.3g} nS", found["gm"].shown("nS")),
                ("m", f"{prediction.m:.3f}", "no bench figure"),
                ("CM below VDD", f"{prediction.cm_offset:.3f} V", found["cm_offset"].shown("V", ".3f")),
                ("supply current", f"{prediction.budget.supply * 1e9:.3g} nA", found["current"].shown("nA")),
                ("CM unity gain", f"{prediction.unity_hz:.3g} Hz", "no bench figure"),
                ("CM phase margin", f"{prediction.margin:.1f} deg", "no bench figure"),
                ("CM settling to 2 %", f"{prediction.settling * 1e3:.3g} ms", found["settling"].shown("ms")),
                ("offset sigma", f"{prediction.sigma * 1e3:.3g} mV", found["sigma"].shown("mV")),
                ("in-loop gain", f"{prediction.gain:.3g}", found["gain_loop"].shown("").strip()),
                ("level sigma", f"{prediction.level_sigma * 1e3:.3g} mV", found["level_sigma"].shown("mV")))
        for figure, predicted, simulated in rows:
            lines.append(f"{name:<13}{figure:<22}{predicted:<15}{simulated}")
    for name, prediction in predictions.items():
        edges = [node for node in ("G3", "S", "S1", "OUTP") if prediction.point.rails.get(node)]
        if edges:
            lines.append(f"{name}: {' and '.join(edges)} at an end of the tables, so the branch currents and Gm "
                         f"follow that end and not the loops")
    return lines


def within_budget(budget: Budget, ib) -> tuple:
    """(integrator, CMFB) each True where its supply lies inside its share of the allocation."""
    low, high = BUDGET_IB
    return low <= budget.integrator / ib <= high, budget.cmfb / ib <= CMFB_IB


def target_lines(model: Integrator, prediction: Prediction) -> list:
    budget, ib = prediction.budget, model.ib
    low, high = BUDGET_IB
    inside, cmfb_inside = within_budget(budget, ib)
    lines = [f"Gm at {NOMINAL}: {prediction.gm * 1e9:.3g} nS from gmb/ID at the branch currents, "
             f"target 0.8 IB/A = {model.target_gm * 1e9:.3g} nS (ratio {prediction.gm / model.target_gm:.2f})",
             f"m at {NOMINAL}: {prediction.m:.3f}, target {M_TARGET:.3f}",
             f"Branch currents at {NOMINAL} (IB = {ib * 1e9:g} nA)",
             f"  {'branch':<28}{'nA':>8}{'IB':>8}"]
    branches = (("transconductor, each side", budget.transconductor), ("output branch, each side", budget.output),
                ("bleed, each side", budget.bleed), ("CMFB sense, both sides", budget.sense))
    for branch, value in branches:
        lines.append(f"  {branch:<28}{value * 1e9:>8.3g}{value / ib:>8.2f}")
    verdict = "in" if inside else "OUT of"
    lines.append(f"  {'integrator supply':<28}{budget.integrator * 1e9:>8.3g}{budget.integrator / ib:>8.2f}"
                 f"  {verdict} its {low:g} to {high:g} IB")
    verdict = "in" if cmfb_inside else "OUT of"
    lines.append(f"  {'CMFB supply':<28}{budget.cmfb * 1e9:>8.3g}{budget.cmfb / ib:>8.2f}"
                 f"  {verdict} its {CMFB_IB:g} IB")
    return lines


def offset_lines(prediction: Prediction) -> list:
    lines = [f"Offset sigma at {NOMINAL}: {prediction.sigma * 1e3:.3g} mV",
             f"  {'pairs':<8}{'weight':>8}{'AV mV um':>10}{'W um':>8}{'L um':>6}{'sigma mV':>10}"]
    for group, (weight, av, width, length) in prediction.terms.items():
        lines.append(f"  {group:<8}{weight:>8.3f}{av:>10.3f}{width:>8.4g}{length:>6.3g}"
                     f"{offset_sigma([(weight, av, width, length)]) * 1e3:>10.3g}")
    return lines


def budget_lines(predictions: dict, figures: dict) -> list:
    """The modulator's offset sigma at each printed corner: eq. 29, the DAC and the comparator over the gain."""
    lines = [f"Modulator offset sigma against {offset.OFFSET_TARGET * 1e3:g} mV (the DAC is not sized yet, so "
             f"its eq. 28 term is left out)",
             f"  {'corner':<13}{'eq. 29 mV':>10}{'comparator mV':>15}{'in-loop gain':>14}{'total mV':>10}"]
    totals = {}
    for name, prediction in predictions.items():
        comparator = figures[name]["comparator_sigma"]
        if not math.isfinite(comparator.value):
            lines.append(f"  {name:<13}{prediction.sigma * 1e3:>10.3g}  comparator sigma {comparator.reason}")
            continue
        totals[name] = offset.total_offset_sigma(prediction.sigma, comparator.value * 1e-3, prediction.gain)
        lines.append(f"  {name:<13}{prediction.sigma * 1e3:>10.3g}{comparator.value:>15.3g}{prediction.gain:>14.3g}"
                     f"{totals[name] * 1e3:>10.3g}")
    if totals:
        worst = max(totals, key=totals.get)
        verdict = "within" if totals[worst] <= offset.OFFSET_TARGET else "OUT of"
        lines.append(f"  worst at {worst}: {totals[worst] * 1e3:.3g} mV, {verdict} the target")
    return lines


def loop_lines(prediction: Prediction) -> list:
    nc, gp = prediction.poles_hz
    return [f"CMFB at {NOMINAL}: g_cm = k I_pullup = {prediction.point.gmb['M7A']:.3g} /V x "
            f"{prediction.point.currents['M6A'] * 1e9:.3g} nA, unity gain at {prediction.unity_hz:.3g} Hz on C1, "
            f"poles at NC {nc:.3g} Hz and GP {gp:.3g} Hz, phase margin {prediction.margin:.1f} deg"]


def window_lines(point: OperatingPoint) -> list:
    corner = point.corner
    lines = [f"{corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
             f"4 UT = {WINDOW_UT * point.ut * 1e3:.1f} mV",
             f"  {'devices':<10}{'kind':<6}{'|VGS| mV':>9}{'|VDS| mV':>9}  {'window':<8}{'current nA':>11}  node"]
    for row in point.windows:
        verdict = "edge" if not row.judged else "OUT" if row.misses else "in"
        lines.append(f"  {row.devices:<10}{row.kind:<6}{row.vgs * 1e3:>9.1f}{row.vds * 1e3:>9.1f}  {verdict:<8}"
                     f"{row.current * 1e9:>11.3f}  {row.rail or 'in range'}")
    judged = [row for row in point.windows if row.judged]
    missed = [row.devices for row in judged if row.misses]
    edges = [row.devices for row in point.windows if not row.judged]
    summary = f"  {len(missed)} of {len(judged)} judged device groups miss"
    summary += f" ({', '.join(missed)})" if missed else ""
    if edges:
        summary += f"; {', '.join(edges)} have a node at an end of the tables and are not judged"
    lines.append(summary)
    return lines


def area_lines(model: Integrator, root: Path, figure: Figure) -> list:
    estimate = model.area()
    path = Path(root) / GDS
    drawn = f"drawn GDS {gds_area(path):.4g} um2" if path.exists() else f"not drawn: no {GDS.as_posix()}"
    return [f"Area: {estimate:.4g} um2 of devices, dummies and rings, routing left out; {drawn}; "
            f"signoff {figure.shown('um2', '.4g')}"]


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def load_model(root: Path, design: dict) -> Integrator:
    root = Path(root)
    return Integrator(design, load_cell(root / CELL), corners_of(root / LIMITS), root / FOLDER)


def budget_status(model: Integrator, prediction: Prediction, pending: dict) -> tuple:
    """(lines, status) of the budget rows against signoff/pending.

    An integrator or CMFB supply outside its allocation of the architecture's
    section 7.6 fails unless signoff/pending lists it with its figure, and a
    listed row whose supply lies inside fails as stale.
    """
    inside = dict(zip(BUDGET_ROWS, within_budget(prediction.budget, model.ib)))
    lines, status = [], 0
    for row, met in inside.items():
        key = f"nilwatt:sizing:{row}"
        if not met and key not in pending:
            lines.append(f"{key}: outside its allocation and not listed in signoff/pending")
            status = 1
        elif not met:
            lines.append(f"{key}: outside its allocation, listed")
        elif key in pending:
            lines.append(f"{key}: inside its allocation, but still listed in signoff/pending")
            status = 1
    return lines, status


def size(root: Path, design_path: Path, run, pending: dict) -> int:
    """Print the integrator's predictions beside a read run, its budget, loop, offset, area and windows."""
    root = Path(root)
    model = load_model(root, load_design(root / design_path))
    predictions = {name: predict(model, name) for name in PRINTED}
    figures = {name: signoff_figures(run, name) for name in PRINTED}
    nominal = predictions[NOMINAL]
    budget, status = budget_status(model, nominal, pending)

    print(f"Integrator predictions beside ngspice ({run_words(run, root)})")
    for line in prediction_lines(model, predictions, figures):
        print(line)
    print()
    for line in target_lines(model, nominal) + budget + loop_lines(nominal) + offset_lines(nominal):
        print(line)
    for line in area_lines(model, root, figures[NOMINAL]["area"]):
        print(line)
    for line in budget_lines(predictions, figures):
        print(line)

    print()
    print(f"Integrator windows at zero input (|VDS| against {WINDOW_UT} UT and no node railed; "
          f"side B mirrors side A)")
    for name in WINDOWED:
        for line in window_lines(predictions[name].point):
            print(line)
    return status
