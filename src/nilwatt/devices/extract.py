# ============================================================================
# extract.py    slope factor, second opinions and the Pelgrom fit
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from nilwatt.devices import DeviceError

BOLTZMANN_OVER_Q = 8.617333262e-5

# Read the slope factor only where a square of the device carries at least
# this current: below it no device of the design works, and a drawn
# junction's leakage would hide the channel.
WEAK_FLOOR = 1e-12

# Second opinions, each as the largest relative distance from one
GM_ID_TOLERANCE    = 0.05
GMB_N_TOLERANCE    = 0.25
GMB_STEP_TOLERANCE = 0.05
PELGROM_TOLERANCE  = 0.15

MINIMUM_SIZES = 4


def thermal_voltage(temp: float) -> float:
    return BOLTZMANN_OVER_Q * (temp + 273.15)


# ----------------------------------------------------------------------------
# Slope factor
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Slope:
    n:      float
    index:  int
    vgs:    float
    at_end: bool


def local_slope_factor(vgs, current, temp) -> np.ndarray:
    """1/(UT dln(ID)/dVGS) at each point of a gate sweep, inf where ID does not rise."""
    vgs, current = _sweep(vgs, current)
    slope = np.gradient(np.log(current), vgs)
    with np.errstate(divide="ignore"):
        factor = 1.0 / (thermal_voltage(temp) * slope)
    factor[slope <= 0] = np.inf
    return factor


def slope_factor(vgs, current, temp, squares) -> Slope:
    """The least local slope factor where a square carries WEAK_FLOOR or more."""
    vgs, current = _sweep(vgs, current)
    factor = local_slope_factor(vgs, current, temp)
    factor[current / squares < WEAK_FLOOR] = np.inf
    if not np.any(np.isfinite(factor)):
        raise DeviceError(f"no point of the sweep lies in weak inversion above {WEAK_FLOOR:g} A a square")
    index = int(np.argmin(factor))
    usable = np.flatnonzero(np.isfinite(factor))
    return Slope(float(factor[index]), index, float(vgs[index]), index in (usable[0], usable[-1]))


def _sweep(vgs, current):
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape:
        raise DeviceError("a sweep needs one current for each voltage")
    if len(vgs) < 3:
        raise DeviceError(f"a sweep of {len(vgs)} points is too short to take a slope")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise DeviceError("a sweep holds a value that is not finite")
    if np.any(current <= 0):
        raise DeviceError("a sweep holds a drain current that is not positive")
    if np.any(np.diff(vgs) <= 0):
        raise DeviceError("the voltages of a sweep do not rise")
    return vgs, current


# ----------------------------------------------------------------------------
# Second opinions
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Opinion:
    name:      str
    value:     float
    expected:  float
    tolerance: float

    @property
    def ratio(self) -> float:
        return self.value / self.expected

    @property
    def holds(self) -> bool:
        return math.isfinite(self.ratio) and abs(self.ratio - 1.0) <= self.tolerance


def gm_id_opinion(gm, current, n, temp) -> Opinion:
    """gm/ID of the model against 1/(n UT) from the slope."""
    return Opinion("gm_id", _finite(gm / current), _finite(1.0 / (n * thermal_voltage(temp))), GM_ID_TOLERANCE)


def body_opinion(gmbs, gm, n) -> Opinion:
    """gmb/gm of the model against n - 1 from the slope."""
    return Opinion("gmb_n", _finite(gmbs / gm), _finite(n - 1.0), GMB_N_TOLERANCE)


def body_step_opinion(forward, current, gmbs_over_id) -> Opinion:
    """gmb/ID of the model against the slope of ln(ID) over the forward well bias."""
    forward, current = _sweep(forward, current)
    middle = int(np.argmin(np.abs(forward)))
    if middle in (0, len(forward) - 1) or abs(forward[middle]) > 1e-9:
        raise DeviceError("the body sweep has no point at zero well bias with one on either side")
    step = np.log(current[middle + 1] / current[middle - 1]) / (forward[middle + 1] - forward[middle - 1])
    return Opinion("gmb_step", _finite(gmbs_over_id), float(step), GMB_STEP_TOLERANCE)


def worst(opinions) -> Opinion:
    """The opinion furthest from agreement."""
    opinions = list(opinions)
    if not opinions:
        raise DeviceError("there is no second opinion to judge")
    return max(opinions, key=lambda one: abs(one.ratio - 1.0) if math.isfinite(one.ratio) else math.inf)


def _finite(value):
    value = float(value)
    if not math.isfinite(value):
        raise DeviceError("a figure of a second opinion is not finite")
    return value


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class PairSpread:
    width:       float
    length:      float
    pairs:       int
    vth_mv:      float
    current_pct: float

    @property
    def area(self) -> float:
        return self.width * self.length


def gate_at_current(vgs, currents, target) -> np.ndarray:
    """The gate voltage of each device at the target current, from ln(ID) between sweep points."""
    vgs = np.asarray(vgs, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[1] != len(vgs):
        raise DeviceError("the pair currents do not match the gate sweep")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise DeviceError("a pair current is not finite and positive")
    # Cross at the last point below the target: at the most negative gate
    # voltages leakage and gmin give a flat floor that can exceed the channel.
    wanted = math.log(target)
    found = np.empty(len(currents))
    for row, current in enumerate(np.log(currents)):
        below = np.flatnonzero(current < wanted)
        if len(below) == 0 or below[-1] == len(current) - 1:
            raise DeviceError(f"the target current {target:g} A lies outside a device's sweep")
        low = below[-1]
        found[row] = vgs[low] + (wanted - current[low]) * (vgs[low + 1] - vgs[low]) / (current[low + 1] - current[low])
    return found


def pair_spread(vgs, currents, width, length, target_per_square) -> PairSpread:
    """Spread of the threshold and current differences of consecutive pairs."""
    currents = np.asarray(currents, dtype=float)
    if len(currents) < 4 or len(currents) % 2:
        raise DeviceError(f"{len(currents)} devices make no whole set of at least two pairs")
    target = target_per_square * width / length
    gates = gate_at_current(vgs, currents, target)
    vth = (gates[0::2] - gates[1::2]) * 1e3

    # currents at the sweep point nearest the target on the mean device
    mean = np.exp(np.mean(np.log(currents), axis=0))
    column = int(np.argmin(np.abs(np.log(mean / target))))
    first, second = currents[0::2, column], currents[1::2, column]
    relative = 200.0 * (first - second) / (first + second)
    return PairSpread(width, length, len(vth), float(np.std(vth, ddof=1)), float(np.std(relative, ddof=1)))


def pelgrom_fit(spreads, attribute="vth_mv") -> float:
    """A of sigma = A / sqrt(WL) over four sizes or more, through the origin.

    Each spread is weighted by the inverse of its square, since every size
    has the same count of pairs and so the same relative sampling error;
    plain least squares would leave the fit to the smallest size alone.
    """
    spreads = list(spreads)
    areas = {round(one.area, 9) for one in spreads}
    if len(areas) < MINIMUM_SIZES:
        raise DeviceError(f"a Pelgrom fit needs {MINIMUM_SIZES} areas or more; it has {len(areas)}")
    x = np.array([1.0 / math.sqrt(one.area) for one in spreads])
    y = np.array([getattr(one, attribute) for one in spreads])
    if not np.all(np.isfinite(y)) or np.any(y <= 0):
        raise DeviceError("a spread of the Pelgrom fit is not finite and positive")
    return float(np.sum(x / y) / np.sum((x / y) ** 2))


def pelgrom_opinion(fitted, kit_device_sigma, scale) -> Opinion:
    """The fitted pair AV against the kit's parameter for one device, times sqrt(2) for a pair."""
    return Opinion("pelgrom", _finite(fitted), _finite(math.sqrt(2.0) * scale * kit_device_sigma * 1e3),
                   PELGROM_TOLERANCE)
