# ============================================================================
# offset.py    eqs. 28 and 29, DAC current and input offset spread
# ============================================================================

import math

import sympy

from nilwatt.devices.extract import thermal_voltage
from nilwatt.equations import numeric

IB, N, UT = sympy.symbols("IB n U_T", positive=True)
AVN, AVP = sympy.symbols("AVn AVp", positive=True)
GM6, GMB6, GM8, GM24, GM25 = sympy.symbols("gm6 gmb6 gm8 gm24 gm25", positive=True)
W6, L6, W8, L8, W24, L24, W25, L25 = sympy.symbols("W6 L6 W8 L8 W24 L24 W25 L25", positive=True)

# eq. 28, sigma of the DAC current
SIGMA_IB = IB / (N * UT) * sympy.sqrt(AVN**2 / (W24 * L24) + AVP**2 / (W25 * L25))

# eq. 29, sigma of the input-referred offset
SIGMA_VOS = GM6 / GMB6 * sympy.sqrt(AVP**2 / (W6 * L6) + (GM8 / GM6)**2 * AVN**2 / (W8 * L8)
                                    + (GM24 / GM6)**2 * AVN**2 / (W24 * L24)
                                    + (GM25 / GM6)**2 * AVP**2 / (W25 * L25))

SIGMA_IB_SYMBOLS  = (IB, N, UT, AVN, AVP, W24, L24, W25, L25)
SIGMA_VOS_SYMBOLS = (GM6, GMB6, GM8, GM24, GM25, AVN, AVP, W6, L6, W8, L8, W24, L24, W25, L25)


def dac_current_sigma(ib, n, temp, avn, avp, areas) -> float:
    """sigma(IB) of eq. 28 in A; AV in V m and areas {24: (W, L), 25: (W, L)} in m."""
    values = {"IB": ib, "n": n, "U_T": thermal_voltage(temp), "AVn": avn, "AVp": avp}
    for index in (24, 25):
        values[f"W{index}"], values[f"L{index}"] = areas[index]
    return numeric(SIGMA_IB, SIGMA_IB_SYMBOLS, values)


def offset_sigma(gm, gmb6, avn, avp, areas) -> float:
    """sigma(VOS) of eq. 29 in V; gm {6, 8, 24, 25} in S, AV in V m, areas {index: (W, L)} in m."""
    values = {"gmb6": gmb6, "AVn": avn, "AVp": avp}
    for index in (6, 8, 24, 25):
        values[f"gm{index}"] = gm[index]
        values[f"W{index}"], values[f"L{index}"] = areas[index]
    return numeric(SIGMA_VOS, SIGMA_VOS_SYMBOLS, values)


# ----------------------------------------------------------------------------
# Comparator term of the offset budget
# ----------------------------------------------------------------------------
# The comparator's own offset reaches the modulator's input divided by the
# integrator's DC gain, and adds in quadrature to eq. 29. Its share is a
# quarter of the design's 2.5 mV worst-corner target (architecture,
# sections 7.4 and 7.6).

OFFSET_TARGET    = 2.5e-3
COMPARATOR_SHARE = 0.25


def comparator_term(sigma_comparator, gain) -> float:
    """The comparator's offset sigma referred to the modulator's input, in V."""
    if not (gain > 0 and math.isfinite(gain)):
        raise ValueError(f"an integrator DC gain of {gain!r} refers no offset")
    if not (sigma_comparator >= 0 and math.isfinite(sigma_comparator)):
        raise ValueError(f"a comparator offset sigma of {sigma_comparator!r} V is not a spread")
    return sigma_comparator / gain


def total_offset_sigma(sigma_eq29, sigma_comparator, gain) -> float:
    """Eq. 29 and the comparator term together, in V."""
    return math.hypot(sigma_eq29, comparator_term(sigma_comparator, gain))


def integrator_gain_needed(sigma_comparator, target=OFFSET_TARGET, share=COMPARATOR_SHARE) -> float:
    """The least integrator DC gain that keeps the comparator term within its share of the target."""
    if not 0 < share <= 1:
        raise ValueError(f"a share of {share!r} of the offset target is not a share")
    return comparator_term(sigma_comparator, 1.0) / (share * target)
