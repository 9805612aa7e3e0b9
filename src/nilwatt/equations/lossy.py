# ============================================================================
# lossy.py    eqs. 9 to 11, the loop with a lossy integrator
# ============================================================================

import math

import numpy as np
import sympy

from nilwatt.equations import EquationError, numeric
from nilwatt.equations.period import C1, H, IB, RAMP, TAU, U

RO, UM = sympy.symbols("Ro um", positive=True)

# The differential loop charges each C1 with IB, so the differential voltage
# across the pair ramps at 2 IB/C1 and settles towards 2 IB Ro. The printed
# x divides H by IB Ro, the single-ended form of the loop it came from.
X         = H / (2 * IB * RO) + TAU / (RO * C1)
X_PRINTED = H / (IB * RO) + TAU / (RO * C1)

PERIOD_LOSSY = 4 * (RAMP + TAU) * (1 + X**2 / 3)         # eq. 9
SERIES       = U + sympy.Rational(2, 3) * X**2 * U**3    # eq. 10
HD3          = sympy.Rational(1, 6) * X**2 * UM**2       # eq. 11

SYMBOLS = (H, C1, IB, TAU, RO)


def _values(h, c1, ib, tau, ro):
    return {"H": h, "C1": c1, "IB": ib, "tau": tau, "Ro": ro}


def loss_factor(h, c1, ib, tau, ro) -> float:
    """x of the differential loop, from H in V, C1 in F, IB in A, tau in s and Ro per output in ohm."""
    return numeric(X, SYMBOLS, _values(h, c1, ib, tau, ro))


def period_lossy(h, c1, ib, tau, ro) -> float:
    """To of eq. 9 at zero input, in seconds."""
    return numeric(PERIOD_LOSSY, SYMBOLS, _values(h, c1, ib, tau, ro))


def hd3(h, c1, ib, tau, ro, um) -> float:
    """HD3 of eq. 11 as an amplitude ratio."""
    return numeric(HD3, (*SYMBOLS, UM), {**_values(h, c1, ib, tau, ro), "um": um})


# ----------------------------------------------------------------------------
# Closed-form loop
# ----------------------------------------------------------------------------
# The differential voltage relaxes towards 2 IB Ro (u - s) with time constant
# Ro C1, and the output s toggles tau after each threshold crossing. In units
# of Ro C1 and 2 IB Ro, every peak and valley depends only on the threshold
# h, the delay e and u, so the periods follow without iteration.

def half_periods_exact(u, h, e) -> tuple:
    """(T1, T2) in units of Ro C1, for h = H/(2 IB Ro) and e = tau/(Ro C1)."""
    if not all(math.isfinite(value) for value in (u, h, e)) or h <= 0 or e < 0:
        raise EquationError(f"the loop needs h > 0 and e >= 0, not h = {h!r}, e = {e!r}")
    if h >= 1 - abs(u):
        raise EquationError(f"at u = {u:g} the integrator settles inside the hysteresis (h = {h:g}) and the loop stops")
    decay = math.exp(-e)
    peak = (u + 1) + (h - (u + 1)) * decay
    valley = (u - 1) + (-h - (u - 1)) * decay
    high = math.log((peak - (u - 1)) / (-h - (u - 1))) + e
    low = math.log((valley - (u + 1)) / (h - (u + 1))) + e
    return high, low


def recovered_exact(u, h, e) -> float:
    """(T1 - T2)/(T1 + T2) of the closed-form loop."""
    high, low = half_periods_exact(u, h, e)
    return (high - low) / (high + low)


# ----------------------------------------------------------------------------
# Third harmonic from quasi-static points
# ----------------------------------------------------------------------------
# A slow sine of depth um sampled at these angles of its first quarter gives
# every odd harmonic up to the 13th through the sine's odd and quarter-wave
# symmetry, as sixteen points a period would.

QUARTER = tuple((2 * index + 1) * math.pi / 16 for index in range(4))


def third_harmonic(recovered) -> float:
    """|b3/b1| of the recovered u at the QUARTER angles of a sine."""
    recovered = np.asarray(recovered, dtype=float)
    if recovered.shape != (len(QUARTER),) or not np.all(np.isfinite(recovered)):
        raise EquationError(f"the third harmonic needs {len(QUARTER)} finite points, one at each QUARTER angle")
    angles = np.array(QUARTER)
    first = np.sum(recovered * np.sin(angles))
    third = np.sum(recovered * np.sin(3 * angles))
    if first == 0:
        raise EquationError("the recovered sine has no fundamental")
    return abs(third / first)


def hd3_exact(um, h, e) -> float:
    """HD3 of the closed-form loop for a slow sine of depth um."""
    return third_harmonic([recovered_exact(um * math.sin(angle), h, e) for angle in QUARTER])
