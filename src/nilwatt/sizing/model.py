# ============================================================================
# model.py    device model shared by the cells' sizing
# ============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nilwatt import NilwattError
from nilwatt.design import load_toml
from nilwatt.devices import DRAIN_VOLTAGES
from nilwatt.devices.lookup import DeviceTables
from nilwatt.kit import Corner

LIMITS = Path("signoff/adsm.limits.toml")
MODELS = {"nfet": "nfet_01v8_lvt", "pfet": "pfet_01v8_lvt"}

BOLTZMANN_V_PER_K = 8.617333262e-5
KELVIN            = 273.15
WINDOW_UT         = 4

# A gate in weak inversion shows the oxide in series with the depletion
# layer, about Cox (n - 1)/n to the body, a quarter of Cox with n near 1.3.
COX_F_UM2  = 8.5e-15
GATE_SHARE = 0.25


class SizingError(NilwattError):
    pass


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def thermal_voltage(temp_c) -> float:
    """UT = kT/q in V at a temperature in C."""
    return BOLTZMANN_V_PER_K * (temp_c + KELVIN)


def slope_factor(slopes: list, kind: str, corner: Corner, length) -> float:
    """n of a device at one corner from the slope factor table, interpolated in log L between its lengths."""
    rows = sorted((row["l_um"], row["n"]) for row in slopes
                  if row["device"] == MODELS[kind] and row["process"] == corner.process and row["temp_c"] == corner.temp)
    if not rows or not rows[0][0] - 1e-9 <= length <= rows[-1][0] + 1e-9:
        raise SizingError(f"the slope factor table has no {MODELS[kind]} at {corner.process}, {corner.temp:g} C "
                          f"and L {length:g} um")
    lengths, values = zip(*rows)
    return float(np.interp(math.log(length), np.log(lengths), values))


def device_sigma(av_mv_um, width, length) -> float:
    """Threshold sigma in V of one device, from the fitted pair AV in mV um and W and L in um."""
    return av_mv_um / math.sqrt(2) / math.sqrt(width * length) * 1e-3


@dataclass(frozen=True)
class Size:
    w:     float
    l:     float
    nf:    int
    parts: int = 1

    @property
    def width(self) -> float:
        return self.w * self.nf * self.parts

    @property
    def ratio(self) -> float:
        return self.width / self.l

    @property
    def area(self) -> float:
        return self.width * self.l


def sizes_of(design: dict, cell: str = "comparator") -> dict:
    """{size key: Size} of the cell's [CELL.sizes]."""
    table = design.get(cell, {}).get("sizes")
    if not isinstance(table, dict) or not table:
        raise SizingError(f"the design point has no [{cell}.sizes]")
    found = {}
    for key, entry in table.items():
        try:
            size = Size(float(entry["w"]), float(entry["l"]), entry["nf"], entry.get("parts", 1))
        except (KeyError, TypeError, ValueError, AttributeError):
            raise SizingError(f"[{cell}.sizes] {key} is not w, l, nf and parts") from None
        if not (size.w > 0 and size.l > 0) or not all(isinstance(count, int) and count > 0
                                                      for count in (size.nf, size.parts)):
            raise SizingError(f"[{cell}.sizes] {key} needs positive w and l and whole nf and parts")
        found[key] = size
    return found


def number(table: dict, key: str, where: str) -> float:
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"the design point has no number {where}.{key}")
    return float(value)


def corners_of(path: Path) -> dict:
    """{name: Corner} of the limits file."""
    entries = load_toml(path, follow=False).get("corner")
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{path} lists no [[corner]]")
    found = {}
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: a [[corner]] lacks name, process, vdd or temp") from None
        found[corner.name] = corner
    return found


# ----------------------------------------------------------------------------
# Node voltages
# ----------------------------------------------------------------------------

def density(tables: DeviceTables, corner: Corner, length, vgs, vds) -> float:
    """Drain current per um of width at |VGS| and |VDS|.

    Below the tables' lowest |VDS| the current of the lowest row is scaled by
    the weak-inversion drain factor 1 - exp(-VDS/UT), since the tables are not
    extrapolated. Above their highest it is held at the highest row.
    """
    lowest, highest = DRAIN_VOLTAGES[0], DRAIN_VOLTAGES[-1]
    found = tables.at("id_w_a_um", corner.process, corner.temp, length, vgs, min(max(vds, lowest), highest))
    if vds >= lowest:
        return found
    ut = thermal_voltage(corner.temp)
    return found * (1 - math.exp(-max(vds, 0.0) / ut)) / (1 - math.exp(-lowest / ut))


def diode_voltage(tables: DeviceTables, corner: Corner, devices, current) -> tuple:
    """(|VGS|, rail) of a diode node whose devices [(Size)] carry current together.

    The rail is "" where the node lies inside the supply, else "low" or "high"
    where the node is clamped at that end.
    """
    gates = tables.gm_id.values["vgs_v"]
    low, high = max(gates[0], 0.0), min(gates[-1], corner.vdd)

    def carried(vgs):
        return sum(size.width * density(tables, corner, size.l, vgs, vgs) for size in devices)

    if current <= carried(low):
        return low, "low"
    if current >= carried(high):
        return high, "high"
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if carried(middle) < current else (low, middle)
    return (low + high) / 2, ""


# ----------------------------------------------------------------------------
# Sign-off figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    value:  float = math.nan
    reason: str   = ""

    def shown(self, unit: str, digits: str = ".3g") -> str:
        if math.isfinite(self.value):
            return f"{self.value:{digits}} {unit}" + (f" ({self.reason})" if self.reason else "")
        return self.reason


def run_words(run, root: Path) -> str:
    if run is None:
        return "no signoff run read"
    try:
        shown = run.folder.resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        shown = run.folder.as_posix()
    return f"signoff {run.kind} folder {shown}"
