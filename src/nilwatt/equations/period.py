# ============================================================================
# period.py    eqs. 3 to 8, the ideal loop's period and duty cycle
# ============================================================================

import sympy

from nilwatt.equations import numeric

H, C1, IB, TAU, U, GM, VIN = sympy.symbols("H C1 IB tau u gm Vin", real=True)

# half of the ramp time across the hysteresis at zero input
RAMP = H * C1 / (2 * IB)

T1       = 2 * (RAMP + TAU) / (1 - U)                   # eq. 3
T2       = 2 * (RAMP + TAU) / (1 + U)                   # eq. 4
U_INPUT  = GM * VIN / (2 * IB)                          # eq. 5
DUTY     = sympy.simplify(T1 / (T1 + T2))               # eq. 6
PERIOD   = sympy.simplify(T1 + T2)                      # eq. 7
RECOVERY = sympy.simplify((T1 - T2) / (T1 + T2))        # eq. 8 applied to eqs. 3 and 4

SYMBOLS = (H, C1, IB, TAU, U)


def period(h, c1, ib, tau, u=0.0) -> float:
    """To of eq. 7 in seconds, from H in V, C1 in F, IB in A and tau in s."""
    return numeric(PERIOD, SYMBOLS, {"H": h, "C1": c1, "IB": ib, "tau": tau, "u": u})


def half_periods(h, c1, ib, tau, u=0.0) -> tuple:
    """(T1, T2) of eqs. 3 and 4 in seconds."""
    values = {"H": h, "C1": c1, "IB": ib, "tau": tau, "u": u}
    return numeric(T1, SYMBOLS, values), numeric(T2, SYMBOLS, values)


def centre_frequency(h, c1, ib, tau) -> float:
    """fo = 1/To at zero input, in Hz."""
    return 1.0 / period(h, c1, ib, tau)


def modulation_depth(gm, vin, ib) -> float:
    """u of eq. 5 from gm in S, Vin in V and IB in A."""
    return numeric(U_INPUT, (GM, VIN, IB), {"gm": gm, "Vin": vin, "IB": ib})
