# ============================================================================
# offset.py    eqs. 28 and 29, DAC current and input offset spread
# ============================================================================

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
