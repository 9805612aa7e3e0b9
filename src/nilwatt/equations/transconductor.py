# ============================================================================
# transconductor.py    eqs. 12 and 13, the transconductor's HD3
# ============================================================================

import sympy

from nilwatt.devices.extract import thermal_voltage
from nilwatt.equations import EquationError, numeric

M, GAMMA, PHI, VDD, VIN, NP, UT, RATIO = sympy.symbols("m gamma_p phi_2F VDD Vin n_p U_T ratio", positive=True)

# eq. 12, with the outputs held at mid supply; phi_2F stands for 2|phi_F|
HD3 = sympy.Rational(1, 16) * (M - sympy.Rational(1, 3)) * GAMMA**2 / (PHI - VDD / 2) * (VIN / (2 * NP * UT))**2

# eq. 13, with ratio = (W/L)2 / (W/L)1
M_OF_RATIO = 1 / (2 + RATIO)

# In weak inversion gmb/gm = gamma/(2 sqrt(2|phi_F| + VSB)), so the body
# table read at the pair's forward well bias gives the factor
# gamma^2/(2|phi_F| - VDD/2) as 4 (gmb/gm)^2. The VDD/2 of eq. 12 is that
# forward bias in the paper's pair, whose sources sit on VDD and wells at
# mid supply; the project's pair sits on a replica-set source node instead.
BODY_RATIO    = sympy.Symbol("gmb_gm", positive=True)
HD3_FROM_BODY = sympy.Rational(1, 16) * (M - sympy.Rational(1, 3)) * 4 * BODY_RATIO**2 * (VIN / (2 * NP * UT))**2


def linearising_m(ratio) -> float:
    """m of eq. 13 for (W/L)2/(W/L)1."""
    return numeric(M_OF_RATIO, (RATIO,), {"ratio": ratio})


def hd3(m, gamma, phi_2f, vdd, vin, n, temp) -> float:
    """HD3 of eq. 12 as a signed amplitude ratio; it changes sign at m = 1/3."""
    if phi_2f - vdd / 2 <= 0:
        raise EquationError(f"2|phi_F| = {phi_2f:g} V lies below VDD/2 = {vdd / 2:g} V, where eq. 12 has no meaning")
    return numeric(HD3, (M, GAMMA, PHI, VDD, VIN, NP, UT),
                   {"m": m, "gamma_p": gamma, "phi_2F": phi_2f, "VDD": vdd, "Vin": vin, "n_p": n,
                    "U_T": thermal_voltage(temp)})


def hd3_from_tables(m, vin, tables, process, temp, length, vgs, forward) -> float:
    """HD3 of eq. 12 with gmb/gm from the pfet body table at the forward well bias in V.

    n is taken as 1/(UT gm/ID) at the same bias, which is its meaning in weak inversion.
    """
    body = tables.with_well("gmb_gm", process, temp, l=length, vgs=vgs, vsb=-forward)
    n = 1.0 / (thermal_voltage(temp) * tables.at("gm_id_per_v", process, temp, l=length, vgs=vgs, vds=0.2))
    return numeric(HD3_FROM_BODY, (M, BODY_RATIO, VIN, NP, UT),
                   {"m": m, "gmb_gm": body, "Vin": vin, "n_p": n, "U_T": thermal_voltage(temp)})
