# ============================================================================
# snr.py    eqs. 23 to 25, analog, digital and combined SNR
# ============================================================================

import math

import sympy

from nilwatt.equations import EquationError, numeric

VRMS, NOISE = sympy.symbols("Vrms vn2", positive=True)
WS, WB, WO, U = sympy.symbols("omega_s omega_b omega_o u", positive=True)
SNRA_DB, SNRD_DB = sympy.symbols("SNRa_dB SNRd_dB", real=True)

SNR_ANALOG  = VRMS / sympy.sqrt(NOISE)                                    # eq. 23, an amplitude ratio
SNR_DIGITAL = sympy.Rational(3, 4) * WS**2 / (WB * WO) * U**2             # eq. 24, a power ratio
SNR_TOTAL   = -10 * sympy.log(10**(-SNRD_DB / 10) + 10**(-SNRA_DB / 10), 10)   # eq. 25, in dB

# Eq. 24 derived from edge errors spread evenly over a sampler tick, which
# give 3/8 where the printed form has 3/4
SNR_DIGITAL_DERIVED = sympy.Rational(3, 8) * WS**2 / (WB * WO) * U**2


def analog_db(vin_rms, noise_in_band) -> float:
    """SNRa of eq. 23 in dB, from the rms input in V and the in-band noise in V^2."""
    return 20 * math.log10(numeric(SNR_ANALOG, (VRMS, NOISE), {"Vrms": vin_rms, "vn2": noise_in_band}))


def digital(sampler_hz, band_hz, centre_hz, u, derived=False) -> float:
    """SNRd of eq. 24 as a power ratio, as printed or with the derived 3/8; the 2 pi of each angular frequency cancels."""
    values = {"omega_s": 2 * math.pi * sampler_hz, "omega_b": 2 * math.pi * band_hz,
              "omega_o": 2 * math.pi * centre_hz, "u": u}
    return numeric(SNR_DIGITAL_DERIVED if derived else SNR_DIGITAL, (WS, WB, WO, U), values)


def digital_db(sampler_hz, band_hz, centre_hz, u, derived=False) -> float:
    return 10 * math.log10(digital(sampler_hz, band_hz, centre_hz, u, derived))


def total_db(snrd_db, snra_db) -> float:
    """SNR of eq. 25 in dB."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (snrd_db, snra_db)):
        raise EquationError("eq. 25 needs two finite SNR figures in dB")
    return numeric(SNR_TOTAL, (SNRD_DB, SNRA_DB), {"SNRd_dB": snrd_db, "SNRa_dB": snra_db})
