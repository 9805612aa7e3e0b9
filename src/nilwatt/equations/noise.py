# ============================================================================
# noise.py    eqs. 21 and 22, the input-referred noise
# ============================================================================

import sympy

from nilwatt.equations import BOLTZMANN, numeric

N, T, F, COX = sympy.symbols("n T f Cox", positive=True)
GMB6, GM6, GM8, GM24, GM25 = sympy.symbols("gmb6 gm6 gm8 gm24 gm25", positive=True)
KP, KN = sympy.symbols("Kp Kn", positive=True)
W6, L6, W8, L8, W24, L24, W25, L25 = sympy.symbols("W6 L6 W8 L8 W24 L24 W25 L25", positive=True)
K = sympy.Symbol("k", positive=True)

# eq. 21, density in V^2/Hz
THERMAL = 2 * N * K * T / GMB6**2 * (2 * GM6 + 2 * GM8 + 3 * GM24 + 2 * GM25)

# eq. 22, density in V^2/Hz at frequency f
FLICKER = 1 / (F * COX * GMB6**2) * (2 * KP * GM6**2 / (W6 * L6) + 2 * KN * GM8**2 / (W8 * L8)
                                     + 3 * KN * GM24**2 / (W24 * L24) + 2 * KP * GM25**2 / (W25 * L25))

THERMAL_SYMBOLS = (N, T, GMB6, GM6, GM8, GM24, GM25)
FLICKER_SYMBOLS = (F, COX, GMB6, KP, KN, GM6, GM8, GM24, GM25, W6, L6, W8, L8, W24, L24, W25, L25)


def thermal_density(n, temp, gmb6, gm6, gm8, gm24, gm25) -> float:
    """Input-referred thermal noise density of eq. 21 in V^2/Hz, transconductances in S."""
    values = {"n": n, "T": temp + 273.15, "gmb6": gmb6, "gm6": gm6, "gm8": gm8, "gm24": gm24, "gm25": gm25}
    return numeric(THERMAL.subs(K, BOLTZMANN), THERMAL_SYMBOLS, values)


def flicker_density(frequency, cox, gmb6, kp, kn, gm, areas) -> float:
    """Input-referred flicker density of eq. 22 in V^2/Hz.

    gm maps 6, 8, 24 and 25 to transconductances in S, and areas maps them to
    (W, L) in m; Kp and Kn are the flicker constants and Cox is in F/m^2.
    """
    values = {"f": frequency, "Cox": cox, "gmb6": gmb6, "Kp": kp, "Kn": kn}
    for index in (6, 8, 24, 25):
        values[f"gm{index}"] = gm[index]
        values[f"W{index}"], values[f"L{index}"] = areas[index]
    return numeric(FLICKER, FLICKER_SYMBOLS, values)
