# ============================================================================
# lookup.py    interpolation in the characterised device tables
# ============================================================================

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from nilwatt.devices import DeviceError, device as catalogue_entry
from nilwatt.devices.tables import FOLDER, file_name, read_table

# Interpolate the current density on a log scale, which is near linear in
# weak inversion, and length on a log scale, since the tables double it.
LOGARITHMIC = ("id_w_a_um",)


class Grid:
    """One table of a device: figures on a full grid of axes, for each process and temperature."""

    def __init__(self, path: Path, kind: str, axes: tuple):
        self.path, self.kind, self.axes = Path(path), kind, axes
        rows = read_table(self.path, kind)
        self.figures = [name for name in rows[0] if name not in ("process", "temp_c", *axes)]
        self.values = {name: sorted({row[name] for row in rows}) for name in axes}
        self._points = {}

        shape = tuple(len(self.values[name]) for name in axes)
        index = [{value: position for position, value in enumerate(self.values[name])} for name in axes]
        grids = {}
        for row in rows:
            key = (row["process"], row["temp_c"])
            if key not in grids:
                grids[key] = {name: np.full(shape, np.nan) for name in self.figures}
            place = tuple(index[axis][row[name]] for axis, name in enumerate(axes))
            for name in self.figures:
                grids[key][name][place] = row[name]
        for (process, temp), figures in grids.items():
            for name, array in figures.items():
                if np.isnan(array).any():
                    raise DeviceError(f"{self.path}: the grid at {process}, {temp:g} C lacks {name} at some points")
        self.grids = grids

    def corners(self) -> list:
        return sorted(self.grids)

    def value(self, figure: str, process: str, temp: float, **point) -> float:
        if figure not in self.figures:
            raise DeviceError(f"{self.path.name} has no figure {figure}; it has {', '.join(self.figures)}")
        key = (process, float(temp))
        if key not in self.grids:
            known = ", ".join(f"{one} {two:g} C" for one, two in self.corners())
            raise DeviceError(f"{self.path.name} has no table at {process}, {temp:g} C; it has {known}")
        where = []
        for name in self.axes:
            if name not in point:
                raise DeviceError(f"a lookup in {self.path.name} needs {name}")
            value, values = float(point[name]), self.values[name]
            if not values[0] - 1e-9 <= value <= values[-1] + 1e-9:
                raise DeviceError(f"{name} = {value:g} lies outside {self.path.name}, "
                                  f"which spans {values[0]:g} to {values[-1]:g}; the table is not extrapolated")
            where.append(min(max(value, values[0]), values[-1]))
        extra = set(point) - set(self.axes)
        if extra:
            raise DeviceError(f"{self.path.name} has no axis {', '.join(sorted(extra))}")
        result = float(self._interpolator(key, figure)(_scaled(self.axes, where))[0])
        return math.exp(result) if figure in LOGARITHMIC else result

    def _interpolator(self, key, figure):
        if (key, figure) not in self._points:
            data = self.grids[key][figure]
            if figure in LOGARITHMIC:
                if np.any(data <= 0):
                    raise DeviceError(f"{self.path.name}: {figure} is not positive at {key[0]}, {key[1]:g} C")
                data = np.log(data)
            axes = [np.log(self.values[name]) if name == "l_um" else np.array(self.values[name])
                    for name in self.axes]
            self._points[(key, figure)] = RegularGridInterpolator(axes, data, method="linear")
        return self._points[(key, figure)]


def _scaled(axes, where):
    return np.array([[math.log(value) if name == "l_um" else value for name, value in zip(axes, where)]])


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

class DeviceTables:
    """The gm/ID table of a device, and its body table where it has one."""

    def __init__(self, name: str, folder: Path = FOLDER):
        self.device = catalogue_entry(name)
        self.folder = Path(folder)
        self.gm_id = Grid(self.folder / file_name("gm_id", name), "gm_id", ("l_um", "vgs_v", "vds_v"))
        self.body = Grid(self.folder / file_name("body", name), "body", ("l_um", "vgs_v", "vsb_v")) \
            if self.device.well_table else None

    def at(self, figure, process, temp, l, vgs, vds) -> float:
        """A figure of the gm/ID table at |VGS| and |VDS| in V and L in um."""
        return self.gm_id.value(figure, process, temp, l_um=l, vgs_v=vgs, vds_v=vds)

    def with_well(self, figure, process, temp, l, vgs, vsb) -> float:
        """A figure of the body table at |VDS| 0.2 V, vsb positive in reverse."""
        if self.body is None:
            raise DeviceError(f"{self.device.name} has no body table")
        return self.body.value(figure, process, temp, l_um=l, vgs_v=vgs, vsb_v=vsb)

    def vgs_for(self, id_w, process, temp, l, vds) -> float:
        """|VGS| at which a micrometre of width carries id_w amperes."""
        if not (id_w > 0 and math.isfinite(id_w)):
            raise DeviceError(f"a current density of {id_w!r} A/um has no gate voltage")
        gates = self.gm_id.values["vgs_v"]
        densities = np.log([self.at("id_w_a_um", process, temp, l, gate, vds) for gate in gates])
        if np.any(np.diff(densities) <= 0):
            raise DeviceError(f"{self.device.name}: the current does not rise with |VGS| at {process}, {temp:g} C")
        wanted = math.log(id_w)
        if not densities[0] <= wanted <= densities[-1]:
            raise DeviceError(f"{id_w:g} A/um lies outside {self.device.name}'s table at {process}, {temp:g} C, "
                              f"L {l:g} um, which spans {math.exp(densities[0]):.3g} to {math.exp(densities[-1]):.3g}")
        return float(np.interp(wanted, densities, gates))



def pair_av(name: str, process: str, temp: float, folder: Path = FOLDER) -> float:
    """The fitted pair AV of a device at one process and temperature, in mV um."""
    catalogue_entry(name)
    for row in read_table(Path(folder) / file_name("pelgrom_fit"), "pelgrom_fit"):
        if row["device"] == name and row["process"] == process and row["temp_c"] == float(temp):
            return row["av_mv_um"]
    raise DeviceError(f"the Pelgrom fit has no {name} at {process}, {temp:g} C")
