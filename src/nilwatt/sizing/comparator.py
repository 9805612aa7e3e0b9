# ============================================================================
# comparator.py    comparator predictions, bias windows and load sizing
# ============================================================================

import copy
import hashlib
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nilwatt.design import CELLS, load_cell, load_design
from nilwatt.devices.lookup import DeviceTables, pair_av
from nilwatt.devices.tables import FOLDER, file_name, read_table
from nilwatt.files import read_text
from nilwatt.kit import Corner
from nilwatt.netlist.render import junction
from nilwatt.sizing.model import (COX_F_UM2, GATE_SHARE, LIMITS, MODELS, WINDOW_UT, Figure, Size, SizingError,
                                  corners_of, density, device_sigma, diode_voltage, number, run_words,
                                  sizes_of, slope_factor, thermal_voltage)

CELL     = CELLS / "adsm_comparator.toml"
NETLIST  = Path("cells/adsm_comparator.spice")

NOMINAL  = "tt"
PRINTED  = ("tt", "ss_cold_low")
WINDOWED = ("ss_cold_low", "ff_hot_high")

CURRENT_TOLERANCE = 0.10
MAX_FINGERS       = 400

# zero-bias junction densities of the kit's tt models, F/um2 and F/um
JUNCTIONS = {"nfet": (1.209e-15, 3.6224e-17), "pfet": (7.6823e-16, 9.152e-17)}

# signoff rows read back
H_ROW        = "comparator_hysteresis"
CURRENT_ROW  = "comparator_current"
MISMATCH_ROW = "comparator_hysteresis_mismatch"
RAMP_FIGURE  = "tau_ramp_us"

# Side A of each device as the models assume it: kind, drain, gate, source
# and bulk. Side B is its mirror.
TOPOLOGY = {
    "MIB":  ("nfet", "IB",   "IB", "VSS", "VSS"),
    "M15A": ("pfet", "DA",   "GA", "VDD", "INP"),
    "M16A": ("pfet", "NA",   "GA", "VDD", "INN"),
    "M17A": ("nfet", "NA",   "NA", "VSS", "VSS"),
    "M19A": ("nfet", "PA",   "NA", "VSS", "VSS"),
    "M20A": ("pfet", "PA",   "PA", "VDD", "VDD"),
    "M21A": ("pfet", "GA",   "PA", "VDD", "VDD"),
    "MKA":  ("nfet", "GA",   "IB", "VSS", "VSS"),
    "M22A": ("nfet", "DA",   "DA", "VSS", "VSS"),
    "M23A": ("nfet", "DA",   "DB", "VSS", "VSS"),
    "M18A": ("nfet", "OA",   "DA", "VSS", "VSS"),
    "MUA":  ("pfet", "OA",   "GA", "VDD", "INN"),
    "MNA":  ("nfet", "OUTN", "OA", "VSS", "VSS"),
    "MPA":  ("pfet", "OUTN", "OA", "VDD", "VDD"),
}
MIRROR = {"DA": "DB", "GA": "GB", "NA": "NB", "PA": "PB", "OA": "OB", "INP": "INN", "OUTN": "OUTP"}
MIRROR.update({value: key for key, value in MIRROR.items()})


# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------

def hysteresis(alpha, k, boosted) -> float:
    """H in V of a load of ratio alpha = (W/L)23/(W/L)22 behind a pair of gmb/ID k in 1/V.

    With the gate servo in range the boost doubles the pair's gain, so the
    currents part as exp(-2 k vid) and the load trips at ln(alpha)/(2k). With
    the servo railed they part as exp(-k vid) and H is ln(alpha)/k.
    """
    if not alpha > 1:
        raise SizingError(f"a load ratio of {alpha:.4g} gives no hysteresis; M23 must be wider than M22")
    return math.log(alpha) / ((2 if boosted else 1) * k)


def hysteresis_sigma(sigma22, sigma23, k, n, ut, boosted) -> float:
    """sigma of H in V from the single-device threshold sigmas of the load in V.

    H = [ln c1 + ln c2 - ln a1 - ln a2]/(4k) with each log moved by its
    device's threshold over n UT, four independent terms; a railed servo
    halves the pair's gain and so divides by 2k.
    """
    return math.sqrt(2 * (sigma22 ** 2 + sigma23 ** 2)) / ((4 if boosted else 2) * k * n * ut)


def ramp_delay(capacitance, alpha, n, ut, k, current, slope, boosted) -> float:
    """Delay in s past a trip point of an input ramping at slope V/s, a first estimate.

    DA of capacitance C must swing by n UT ln(alpha) to hand the load over,
    while the imbalance between the two sides grows as 2 k I s t (k I s t
    with the servo railed). Charging C by that ramp of current takes
    t = sqrt(2 C dV/(2 k I s)). The model leaves out the wiring, the output
    stage and the load's own regeneration, so it only places the delay.
    """
    swing = n * ut * math.log(alpha)
    growth = (2 if boosted else 1) * k * current * slope
    return math.sqrt(2 * capacitance * swing / growth)


def supply_current(pair, boost, mirror, servo, pull_up) -> float:
    """Supply current in A: both sides' pair, boost, M20 and M21 branches and one MU.

    Only the side whose output is low draws MU's current, since the other
    side's M18 is off. IB itself and the inverters' leakage are left out.
    """
    return 2 * (pair + boost + mirror + servo) + pull_up


# ----------------------------------------------------------------------------
# Design point
# ----------------------------------------------------------------------------

def targets_of(design: dict) -> tuple:
    """(H in mV, sigma of H in mV) of [comparator.targets]."""
    table = design.get("comparator", {}).get("targets")
    return number(table, "h_mv", "comparator.targets"), number(table, "h_sigma_mv", "comparator.targets")


def check_topology(cell: dict) -> dict:
    """{device name: device} of the cell, once its side A and side B match TOPOLOGY."""
    devices = {device["name"]: device for device in cell["devices"]}
    for name, (kind, *nets) in TOPOLOGY.items():
        twins = [name] if name == "MIB" else [name, name[:-1] + "B"]
        for twin, expected in zip(twins, (nets, [MIRROR.get(net, net) for net in nets])):
            device = devices.get(twin)
            if device is None:
                raise SizingError(f"the comparator's device table has no {twin}")
            found = [device["drain"], device["gate"], device["source"], device["bulk"]]
            if device["kind"] != kind or found != expected:
                raise SizingError(f"{twin} is {device['kind']} on {' '.join(found)} in the device table, where "
                                  f"the models take {kind} on {' '.join(expected)} (drain, gate, source, bulk)")
            if device["size"] != devices[name]["size"]:
                raise SizingError(f"{twin} and {name} take different sizes in the device table")
    return devices


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------

class Comparator:
    """The comparator's sizes, bias, corners and device tables, read once."""

    def __init__(self, design: dict, cell: dict, corners: dict, folder: Path = FOLDER):
        self.devices = check_topology(cell)
        self.sizes = sizes_of(design)
        missing = sorted({device["size"] for device in self.devices.values()} - set(self.sizes))
        if missing:
            raise SizingError(f"[comparator.sizes] has no {', '.join(missing)}")
        self.ib = number(design.get("point"), "ib_na", "point") * 1e-9
        self.c1 = number(design.get("point"), "c1_pf", "point") * 1e-12
        self.offset = number(design.get("comparator"), "input_cm_offset_v", "comparator")
        self.corners = corners
        self.folder = Path(folder)
        self.tables = {kind: DeviceTables(model, self.folder) for kind, model in MODELS.items()}
        self.slopes = read_table(self.folder / file_name("slope_factor"), "slope_factor")

    def size(self, name: str) -> Size:
        return self.sizes[self.devices[name]["size"]]

    def corner(self, name: str) -> Corner:
        if name not in self.corners:
            raise SizingError(f"the limits have no corner {name}; there are {', '.join(self.corners)}")
        return self.corners[name]

    def with_sizes(self, changes: dict) -> "Comparator":
        """A copy whose size entries are replaced by changes."""
        other = copy.copy(self)
        other.sizes = self.sizes | changes
        return other

    def slope_factor(self, kind, corner: Corner, length) -> float:
        return slope_factor(self.slopes, kind, corner, length)

    def latch_capacitance(self) -> float:
        """C of DA in F: a share of the gate oxide of each gate on it and the drawn junction of each drain."""
        total = 0.0
        for device in self.devices.values():
            size = self.sizes[device["size"]]
            if device["gate"] == "DA":
                total += COX_F_UM2 * GATE_SHARE * size.area
            if device["drain"] == "DA":
                drawn = junction(device["kind"], size.w, size.l, size.nf, 0)
                area, side = JUNCTIONS[device["kind"]]
                total += size.parts * (area * drawn.area_drain * 1e12 + side * drawn.perimeter_drain * 1e6)
        return total


# ----------------------------------------------------------------------------
# Node voltages
# ----------------------------------------------------------------------------

def pair_gate(tables: DeviceTables, corner: Corner, length, per_um, offset) -> tuple:
    """(|VGS|, rail) at which a pair device with its well offset below its source carries per_um A/um.

    rail is "high" where even |VGS| = 0 gives more (the gate would have to
    rise past VDD) and "low" where |VGS| = VDD gives less (GA at ground).
    """
    gates = [gate for gate in tables.body.values["vgs_v"] if gate < corner.vdd] + [corner.vdd]
    densities = np.log([tables.with_well("id_w_a_um", corner.process, corner.temp, length, gate, -offset)
                        for gate in gates])
    if np.any(np.diff(densities) <= 0):
        raise SizingError(f"{tables.device.name}: the current does not rise with |VGS| at {corner.name}")
    wanted = math.log(per_um)
    if wanted < densities[0]:
        return gates[0], "high"
    if wanted > densities[-1]:
        return gates[-1], "low"
    return float(np.interp(wanted, densities, gates)), ""


# ----------------------------------------------------------------------------
# Operating point and windows
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    devices:  str
    kind:     str
    vds:      float
    ut:       float
    current:  float = math.nan
    intended: float = math.nan

    @property
    def saturated(self):
        """|VDS| at 4 UT or more; None for a switch, whose drain swings rail to rail."""
        return None if math.isnan(self.vds) else self.vds >= WINDOW_UT * self.ut

    @property
    def carries(self):
        """The intended current within CURRENT_TOLERANCE; None where no current is intended."""
        if math.isnan(self.intended):
            return None
        return abs(self.current / self.intended - 1) <= CURRENT_TOLERANCE

    @property
    def judged(self) -> bool:
        return self.saturated is not None or self.carries is not None

    @property
    def misses(self) -> bool:
        return self.saturated is False or self.carries is False


@dataclass(frozen=True)
class OperatingPoint:
    corner:   Corner
    ut:       float
    nodes:    dict
    currents: dict
    rail:     str
    k:        float
    windows:  tuple

    def window(self, devices: str) -> Window:
        return next(row for row in self.windows if row.devices == devices)

    @property
    def boosted(self) -> bool:
        """The servo holds M16's current: GA inside the rails with MK and M21 past 4 UT."""
        return not self.rail and bool(self.window("MKA/B").saturated and self.window("M21A/B").saturated)


def label(name: str) -> str:
    return name if name == "MIB" else f"{name}/B"


def solve(model: Comparator, corner_name: str) -> OperatingPoint:
    """Node voltages, currents and windows of one corner at zero input, from the tables."""
    corner = model.corner(corner_name)
    nfet, pfet = model.tables["nfet"], model.tables["pfet"]
    size, vdd, ut = model.size, corner.vdd, thermal_voltage(corner.temp)

    # intended currents
    sink = model.ib * size("MKA").ratio / size("MIB").ratio
    sense = size("M19A").ratio / size("M17A").ratio
    mirror = size("M21A").ratio / size("M20A").ratio
    boost = sink / (sense * mirror)
    intended = {"MIB": model.ib, "M15A": boost * size("M15A").ratio / size("M16A").ratio, "M16A": boost,
                "M17A": boost, "M19A": boost * sense, "M20A": boost * sense, "M21A": sink, "MKA": sink,
                "MUA": boost * size("MUA").ratio / size("M16A").ratio}

    # gate of the pair, clamped where the servo rails
    gate, rail = pair_gate(pfet, corner, size("M16A").l, boost / size("M16A").width, model.offset)
    carried = boost
    if rail:
        carried = size("M16A").width * pfet.with_well("id_w_a_um", corner.process, corner.temp, size("M16A").l,
                                                      gate, -model.offset)
    k = pfet.with_well("gmb_id_per_v", corner.process, corner.temp, size("M15A").l, gate, -model.offset)

    # currents of each branch
    currents = {"MIB": model.ib, "M15A": carried * size("M15A").ratio / size("M16A").ratio, "M16A": carried,
                "M17A": carried, "M19A": carried * sense, "M20A": carried * sense,
                "MUA": carried * size("MUA").ratio / size("M16A").ratio}
    currents["M21A"] = currents["M20A"] * mirror if rail == "low" else sink
    currents["MKA"] = currents["M21A"]

    # nodes
    nodes = {"IB": diode_voltage(nfet, corner, [size("MIB")], model.ib)[0], "GA": vdd - gate,
             "NA": diode_voltage(nfet, corner, [size("M17A")], currents["M17A"])[0],
             "PA": vdd - diode_voltage(pfet, corner, [size("M20A")], currents["M20A"])[0],
             "DA": diode_voltage(nfet, corner, [size("M22A"), size("M23A")], currents["M15A"])[0]}

    # load shares at DA, each scaled to the intended current of M15
    scale = intended["M15A"] / currents["M15A"]
    for name in ("M22A", "M23A"):
        currents[name] = density(nfet, corner, size(name).l, nodes["DA"], nodes["DA"]) * size(name).width
        intended[name] = currents[name] * scale

    # windows
    drains = {"MIB": nodes["IB"], "M15A": vdd - nodes["DA"], "M16A": vdd - nodes["NA"], "M17A": nodes["NA"],
              "M19A": nodes["PA"], "M20A": vdd - nodes["PA"], "M21A": vdd - nodes["GA"], "MKA": nodes["GA"],
              "M22A": nodes["DA"], "M23A": nodes["DA"]}
    rows = []
    for name in TOPOLOGY:
        rows.append(Window(label(name), TOPOLOGY[name][0],
                           drains.get(name, math.nan), ut, currents.get(name, math.nan),
                           intended.get(name, math.nan)))
    return OperatingPoint(corner, ut, nodes, currents, rail, k, tuple(rows))


# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Prediction:
    point:   OperatingPoint
    alpha:   float
    h:       float
    h_sigma: float
    delay:   float
    current: float


def load_ratio(model: Comparator) -> float:
    return model.size("M23A").ratio / model.size("M22A").ratio


def load_sigma(model: Comparator, point: OperatingPoint) -> float:
    """sigma of H in V from the fitted AV of the load's device at the point's corner."""
    corner = point.corner
    av = pair_av(MODELS["nfet"], corner.process, corner.temp, model.folder)
    sigmas = [device_sigma(av, model.size(name).width, model.size(name).l) for name in ("M22A", "M23A")]
    n = model.slope_factor("nfet", corner, model.size("M22A").l)
    return hysteresis_sigma(*sigmas, point.k, n, point.ut, point.boosted)


def predict(model: Comparator, corner_name: str) -> Prediction:
    """H, its sigma, the ramp delay at the design slope 2 IB/C1 and the supply current at one corner."""
    point = solve(model, corner_name)
    alpha = load_ratio(model)
    n = model.slope_factor("nfet", point.corner, model.size("M22A").l)
    currents = point.currents
    return Prediction(
        point   = point,
        alpha   = alpha,
        h       = hysteresis(alpha, point.k, point.boosted),
        h_sigma = load_sigma(model, point),
        delay   = ramp_delay(model.latch_capacitance(), alpha, n, point.ut, point.k, currents["M15A"],
                             2 * model.ib / model.c1, point.boosted),
        current = supply_current(currents["M15A"], currents["M16A"], currents["M20A"], currents["M21A"],
                                 currents["MUA"]),
    )


# ----------------------------------------------------------------------------
# Load sizing
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Load:
    alpha:   float
    sizes:   dict
    h_sigma: float
    boosted: bool
    k:       float


def choose_load(model: Comparator, h_mv: float, h_sigma_mv: float) -> Load:
    """The load that gives H at tt, and the fewest M22 fingers whose sigma of H meets its target.

    alpha comes from H, M23's fingers are alpha times M22's in W/L rounded to
    a whole finger, and w, l and parts of both stay as they are.
    """
    if not (h_mv > 0 and h_sigma_mv > 0):
        raise SizingError("the targets of H and its sigma must be positive")
    point = solve(model, NOMINAL)
    alpha = math.exp((2 if point.boosted else 1) * point.k * h_mv * 1e-3)
    keys = model.devices["M22A"]["size"], model.devices["M23A"]["size"]
    first, second = model.size("M22A"), model.size("M23A")
    per_finger = (first.w * first.parts / first.l) / (second.w * second.parts / second.l)
    for fingers in range(1, MAX_FINGERS + 1):
        matched = math.floor(alpha * fingers * per_finger + 0.5)
        if matched < 1:
            continue
        sizes = {keys[0]: Size(first.w, first.l, fingers, first.parts),
                 keys[1]: Size(second.w, second.l, matched, second.parts)}
        sigma = load_sigma(model.with_sizes(sizes), point)
        if sigma <= h_sigma_mv * 1e-3:
            return Load(alpha, sizes, sigma, point.boosted, point.k)
    raise SizingError(f"no load of up to {MAX_FINGERS} fingers meets a sigma of H of {h_sigma_mv:g} mV")


def rewrite_load(text: str, counts: dict) -> str:
    """The design point's text with nf of each size key in counts replaced in place.

    Only those lines of [comparator.sizes] change. The field after nf starts
    in the column that the section's other lines give it, or one space after
    the count where the count is too long for it.
    """
    lines = text.split("\n")
    section, places, columns = "", {}, []
    for index, line in enumerate(lines):
        header = re.match(r"\s*\[([^\]]+)\]", line)
        if header:
            section = header[1].strip()
            continue
        key = re.match(r"\s*([A-Za-z0-9_]+)\s*=", line)
        field = re.search(r"\bnf\s*=\s*(\d+)(,?)( *)", line)
        if section != "comparator.sizes" or not key:
            continue
        if key[1] in counts:
            if not field or key[1] in places:
                raise SizingError(f"[comparator.sizes] {key[1]} is not one line with nf")
            places[key[1]] = (index, field)
        elif field and field[2]:
            columns.append(field.end(3))
    if set(places) != set(counts):
        raise SizingError(f"[comparator.sizes] has no line for {', '.join(sorted(set(counts) - set(places)))}")

    # Rewrite each count, padding its comma out to the most common column,
    # the rightmost of equally common ones.
    column = max(columns, key=lambda place: (columns.count(place), place)) if columns else None
    for key, (index, field) in places.items():
        line, count = lines[index], str(counts[key])
        if field[2]:
            end = field.start(1) + len(count) + 1
            padding = max((column or field.end(3)) - end, 1)
            tail = field[2] + " " * padding
        else:
            tail = field[3]
        lines[index] = line[:field.start(1)] + count + tail + line[field.end(3):]
    return "\n".join(lines)


def load_text(path: Path, load: Load):
    """The design point's text with the load's finger counts, or None where it holds them already."""
    path = Path(path)
    text = read_text(path, SizingError)
    counts = {key: size.nf for key, size in load.sizes.items()}
    changed = rewrite_load(text, counts)
    try:
        entries = tomllib.loads(changed)["comparator"]["sizes"]
    except (tomllib.TOMLDecodeError, KeyError):
        raise SizingError(f"rewriting {path} would leave it without valid [comparator.sizes]") from None
    if any(entries[key]["nf"] != count for key, count in counts.items()):
        raise SizingError(f"rewriting {path} did not give the chosen finger counts")
    return None if changed == text else changed


# ----------------------------------------------------------------------------
# Sign-off figures
# ----------------------------------------------------------------------------

def signoff_figures(run, corner: str) -> dict:
    """{figure: Figure} of one corner from a read run, each a value or the words that say why there is none."""
    names = ("h", "h_sigma", "delay", "current")
    if run is None:
        return {name: Figure(reason="no signoff run read") for name in names}

    def row(name):
        value = run.value(name, corner)
        if value is None:
            return Figure(reason=f"not in this run: it has no {name} at {corner}")
        return Figure(value)

    count, sigma = run.spread(MISMATCH_ROW, corner)
    sigma = Figure(sigma, f"{count} samples") if sigma is not None else Figure(
        reason=f"not in this run: {MISMATCH_ROW} has {count} samples at {corner}")
    delay = run.printed("comparator", corner, RAMP_FIGURE)
    delay = Figure(delay) if delay is not None else Figure(reason=f"not in this run: no comparator run at {corner}")
    return {"h": row(H_ROW), "h_sigma": sigma, "delay": delay, "current": row(CURRENT_ROW)}


def netlist_note(run, root: Path) -> str:
    """Words on whether the run simulated the netlist now in the tree, or "" where it did."""
    if run is None or run.kind != "run":
        return ""
    recorded = run.inputs.get(NETLIST.as_posix())
    if recorded is None:
        return f"the report records no hash of {NETLIST.as_posix()}, so it cannot say which sizes it ran"
    try:
        present = hashlib.sha256((Path(root) / NETLIST).read_bytes()).hexdigest()
    except OSError:
        return f"{NETLIST.as_posix()} is missing, so the run cannot be matched to the present sizes"
    if present != recorded:
        return (f"the run simulated another {NETLIST.as_posix()} (sha256 {recorded[:8]}) than the tree "
                f"holds now ({present[:8]}), so its figures may be of earlier sizes")
    return ""


# ----------------------------------------------------------------------------
# Printed tables
# ----------------------------------------------------------------------------

def state_of(point: OperatingPoint) -> str:
    if point.rail == "low":
        return "gate servo railed, GA and GB at ground, boost lost"
    if point.rail == "high":
        return "gate servo railed, GA and GB at VDD, boost lost"
    if not point.boosted:
        return "gate servo out of its window, boost lost"
    return "gate servo in range"


def prediction_lines(predictions: dict, figures: dict) -> list:
    lines = [f"{'corner':<13}{'figure':<16}{'nilwatt size':<15}ngspice"]
    for name, prediction in predictions.items():
        found = figures[name]
        rows = (("H", f"{prediction.h * 1e3:.3g} mV", found["h"].shown("mV")),
                ("sigma of H", f"{prediction.h_sigma * 1e3:.3g} mV", found["h_sigma"].shown("mV")),
                ("ramp delay", f"{prediction.delay * 1e6:.3g} us", found["delay"].shown("us")),
                ("supply current", f"{prediction.current * 1e9:.3g} nA", found["current"].shown("nA")))
        for figure, predicted, simulated in rows:
            lines.append(f"{name:<13}{figure:<16}{predicted:<15}{simulated}")
    for name, prediction in predictions.items():
        point = prediction.point
        if not point.boosted:
            currents = "the currents follow the rail" if point.rail else "the current takes every device as saturated"
            lines.append(f"{name}: {state_of(point)}, so H and its sigma take the pair's own gain, and {currents}")
    return lines


def window_lines(point: OperatingPoint) -> list:
    corner = point.corner
    lines = [f"{corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
             f"4 UT = {WINDOW_UT * point.ut * 1e3:.1f} mV, {state_of(point)}",
             f"  {'devices':<9}{'kind':<6}{'|VDS| mV':>9}  {'window':<12}{'current nA':>10}{'intended nA':>13}  current"]
    for row in point.windows:
        if row.saturated is None:
            drain, verdict = "switch", "not judged"
        else:
            drain, verdict = f"{row.vds * 1e3:.1f}", "in" if row.saturated else "OUT"
        if row.carries is None:
            current, intended, carried = "switch", "", "not judged"
        else:
            current, intended = f"{row.current * 1e9:.3f}", f"{row.intended * 1e9:.3f}"
            carried = "intended" if row.carries else "NOT intended"
        lines.append(f"  {row.devices:<9}{row.kind:<6}{drain:>9}  {verdict:<12}{current:>10}{intended:>13}  {carried}")
    judged = [row for row in point.windows if row.judged]
    missed = [row.devices for row in judged if row.misses]
    switches = [row.devices for row in point.windows if not row.judged]
    summary = f"  {len(missed)} of {len(judged)} biased device groups miss"
    summary += f" ({', '.join(missed)})" if missed else ""
    lines.append(summary + f"; {', '.join(switches)} switch and are not judged")
    return lines


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def load_model(root: Path, design: dict) -> Comparator:
    root = Path(root)
    return Comparator(design, load_cell(root / CELL), corners_of(root / LIMITS), root / FOLDER)


def size(root: Path, design_path: Path, run, check: bool = False) -> tuple:
    """(status, {path: text}) of the load, its predictions beside a read run, and the windows.

    The caller writes the returned design text, so that a later failure of
    the command leaves the design point as it was.
    """
    root = Path(root)
    path = root / design_path
    design = load_design(path)
    h_mv, h_sigma_mv = targets_of(design)
    model = load_model(root, design)
    load = choose_load(model, h_mv, h_sigma_mv)

    # load
    held = {key: model.sizes[key].nf for key in load.sizes}
    chosen = {key: entry.nf for key, entry in load.sizes.items()}
    gain, state = ("2 k H", "in range") if load.boosted else ("k H", "railed")
    print(f"load at {NOMINAL}: H {h_mv:g} mV gives alpha = exp({gain}) = {load.alpha:.4g} "
          f"with k = {load.k:.3g} /V and the servo {state}")
    print(f"load at {NOMINAL}: sigma of H {h_sigma_mv:g} mV takes "
          + " and ".join(f"{key} {count} fingers" for key, count in chosen.items())
          + f", which give {load.h_sigma * 1e3:.3g} mV")
    shown = Path(design_path).as_posix()
    status, writes = 0, {}
    changed = None if check else load_text(path, load)
    if check and held != chosen:
        print(f"{shown} holds " + " and ".join(f"{key} {count} fingers" for key, count in held.items())
              + ", not the load that the targets give; the figures below are of the load it holds")
        status = 1
    elif check:
        print(f"{shown} holds this load")
    elif changed is not None:
        print(f"{shown} takes this load; the figures below are of it")
        writes[path] = changed
        model = load_model(root, tomllib.loads(changed))
    else:
        print(f"{shown} holds this load already")

    # predictions beside ngspice
    print()
    print(f"Predictions beside ngspice ({run_words(run, root)})")
    note = netlist_note(run, root)
    if note:
        print(f"note: {note}")
    predictions = {name: predict(model, name) for name in PRINTED}
    for line in prediction_lines(predictions, {name: signoff_figures(run, name) for name in PRINTED}):
        print(line)

    # windows
    print()
    print(f"Windows at zero input (|VDS| against {WINDOW_UT} UT, current within {CURRENT_TOLERANCE:.0%} "
          f"of its intended value; side B mirrors side A)")
    for name in WINDOWED:
        for line in window_lines(solve(model, name)):
            print(line)
    return status, writes

