# ============================================================================
# sweeps.py    characterisation decks and the reader of their columns
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nilwatt.devices import (DRAIN_VOLTAGES, GATE_START, GATE_STEP, GATE_STOP, MISMATCH_PAIRS, SATURATED_VDS,
                             TABLE_STRIDE, WELL_START, WELL_STEP, WELL_STOP, Device, DeviceError)
from nilwatt.files import read_text

QUANTITIES = ("id", "gm", "gds", "gmbs")

# Mismatch pairs sweep the gate in coarser steps, and are read at the gate
# voltage that gives this current for each square of the device.
MISMATCH_STEP    = 0.004
MISMATCH_CURRENT = 10e-9


@dataclass(frozen=True)
class Point:
    """One run of the characterisation: a device at a process and temperature."""
    device:  Device
    process: str
    temp:    float
    lengths: tuple
    seed:    int

    @property
    def label(self) -> str:
        return f"{self.device.name} at {self.process}, {self.temp:g} C"

    @property
    def folder_name(self) -> str:
        return f"{self.device.name}/{self.process}_{self.temp:g}"


def gate_values(start=GATE_START, stop=GATE_STOP, step=GATE_STEP) -> np.ndarray:
    count = round((stop - start) / step) + 1
    return np.round(start + step * np.arange(count), 9)


def well_values() -> np.ndarray:
    return gate_values(WELL_START, WELL_STOP, WELL_STEP)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def vector(index: int, device: Device, quantity: str) -> str:
    return f"@m.xl{index}.m{device.model}[{quantity}]"


def table_deck(point: Point, models: list) -> str:
    """Gate sweeps at each |VDS|, and for a well device the body sweep."""
    device, sign = point.device, point.device.polarity
    names = [vector(index, device, quantity) for index in range(len(point.lengths)) for quantity in QUANTITIES]
    lines = [f"* nilwatt characterise, {point.label}", *models, f".temp {point.temp:g}", "",
             "vd d 0 0", "vg g 0 0", "vb b 0 0"]
    lines += [f"xl{index} d g 0 b {device.model} w={device.width:g} l={length:g}"
              for index, length in enumerate(point.lengths)]

    # gate sweeps
    lines += ["", ".control", "set wr_vecnames", "set wr_singlescale", f"save {' '.join(names)}"]
    for index, vds in enumerate(DRAIN_VOLTAGES):
        lines += [f"alter vd dc = {sign * vds:g}",
                  f"dc vg {sign * GATE_START:g} {sign * GATE_STOP:g} {sign * GATE_STEP:g}",
                  f"wrdata gate_{index}.txt {' '.join(names)}"]

    # body sweep, reverse bias positive for either polarity
    if device.well_table:
        step = GATE_STEP * TABLE_STRIDE
        lines += [f"alter vd dc = {sign * SATURATED_VDS:g}",
                  f"dc vg {sign * device.table_from:g} {sign * GATE_STOP:g} {sign * step:g} "
                  f"vb {-sign * WELL_START:g} {-sign * WELL_STOP:g} {-sign * WELL_STEP:g}",
                  f"wrdata well.txt {' '.join(names)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_deck(point: Point, models: list) -> str:
    """Matched pairs of each size on one gate sweep, each drain on its own source."""
    device, sign = point.device, point.device.polarity
    lines = [f"* nilwatt characterise mismatch, {point.label}", *models, f".option seed={point.seed}",
             f".temp {point.temp:g}", "", "vg g 0 0"]
    sources = []
    for size, (width, length) in enumerate(device.mismatch_sizes):
        for member in range(2 * MISMATCH_PAIRS):
            name = f"s{size}_{member}"
            sources.append(f"i(vd{name})")
            lines += [f"vd{name} d{name} 0 {sign * SATURATED_VDS:g}",
                      f"xm{name} d{name} g 0 0 {device.model} w={width:g} l={length:g}"]
    lines += ["", ".control", "set wr_vecnames", "set wr_singlescale", f"save {' '.join(sources)}",
              f"dc vg {sign * GATE_START:g} {sign * GATE_STOP:g} {sign * MISMATCH_STEP:g}",
              f"wrdata pairs.txt {' '.join(sources)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_columns(path: Path, names: list, rows: int) -> np.ndarray:
    """The columns of a wrdata file as an array of rows by names, scale first.

    A missing file, a header that names other vectors, a row count other than
    the sweep's, or a value that is no finite number raises.
    """
    path = Path(path)
    text = read_text(path, DeviceError, "ngspice wrote no sweep")
    lines = [line for line in text.split("\n") if line.strip()]
    if not lines:
        raise DeviceError(f"{path} is empty")

    header = lines[0].split()
    if header[1:] != list(names):
        raise DeviceError(f"{path} has columns {' '.join(header[1:4])} ..., not the sweep's vectors")
    if len(lines) - 1 != rows:
        raise DeviceError(f"{path} has {len(lines) - 1} rows where the sweep has {rows}")

    values = np.empty((rows, len(names) + 1))
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names) + 1:
            raise DeviceError(f"{path}:{number} has {len(words)} values where {len(names) + 1} are expected")
        try:
            values[number - 2] = [float(word) for word in words]
        except ValueError:
            raise DeviceError(f"{path}:{number} holds a value that is no number") from None
    if not np.all(np.isfinite(values)):
        bad = int(np.argwhere(~np.isfinite(values))[0][0]) + 2
        raise DeviceError(f"{path}:{bad} holds a value that is not finite")
    return values


def gate_sweeps(folder: Path, point: Point) -> dict:
    """{|VDS|: {quantity: array of gate points by lengths}} with |VGS| as 'vgs'."""
    device = point.device
    names = [vector(index, device, quantity) for index in range(len(point.lengths)) for quantity in QUANTITIES]
    gates = gate_values()
    found = {}
    for index, vds in enumerate(DRAIN_VOLTAGES):
        values = read_columns(Path(folder) / f"gate_{index}.txt", names, len(gates))
        found[vds] = _split(values, point, gates, Path(folder) / f"gate_{index}.txt")
    return found


def well_sweep(folder: Path, point: Point) -> dict:
    """{quantity: array of wells by gate points by lengths} of the body sweep."""
    device = point.device
    names = [vector(index, device, quantity) for index in range(len(point.lengths)) for quantity in QUANTITIES]
    gates = np.array(device.vgs_table)
    wells = well_values()
    path = Path(folder) / "well.txt"
    values = read_columns(path, names, len(gates) * len(wells))
    blocks = [_split(values[block * len(gates):(block + 1) * len(gates)], point, gates, path)
              for block in range(len(wells))]
    return {quantity: np.stack([block[quantity] for block in blocks]) for quantity in ("vgs", *QUANTITIES)}


def pair_sweep(folder: Path, point: Point) -> tuple:
    """(|VGS| points, currents of sizes by members by gate points), currents positive."""
    device = point.device
    names = [f"i(vds{size}_{member})" for size in range(len(device.mismatch_sizes))
             for member in range(2 * MISMATCH_PAIRS)]
    gates = gate_values(step=MISMATCH_STEP)
    path = Path(folder) / "pairs.txt"
    values = read_columns(path, names, len(gates))
    _check_scale(values[:, 0], gates * device.polarity, path)

    # A drain source carries the device's current against its own sense.
    currents = -device.polarity * values[:, 1:].T
    if np.any(currents[:, -1] <= 0):
        raise DeviceError(f"{path}: a device conducts no current at the top of the gate sweep")
    return gates, currents.reshape(len(device.mismatch_sizes), 2 * MISMATCH_PAIRS, len(gates))


def _split(values, point, gates, path):
    _check_scale(values[:, 0], gates * point.device.polarity, path)
    count = len(point.lengths)
    found = {"vgs": np.asarray(gates, dtype=float)}
    for offset, quantity in enumerate(QUANTITIES):
        found[quantity] = values[:, 1 + offset::len(QUANTITIES)][:, :count]
    if np.any(found["id"] <= 0):
        row = int(np.argwhere(found["id"] <= 0)[0][0])
        raise DeviceError(f"{path}: the drain current at |VGS| {gates[row]:g} V is not positive")
    return found


def _check_scale(scale, expected, path):
    if not np.allclose(scale, expected, atol=1e-6):
        raise DeviceError(f"{path}: the sweep's gate voltages are not the ones the deck asked for")
