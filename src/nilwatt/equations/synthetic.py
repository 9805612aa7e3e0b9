# ============================================================================
# synthetic.py    ideal ADSM edges for a sine input, from eqs. 3 and 4
# ============================================================================

import math

import numpy as np
from scipy.optimize import brentq

from nilwatt.equations import EquationError


def edges(depth, tone_hz, centre_hz, duration) -> tuple:
    """(rising, falling) edge times in s of an ideal modulator fed u = depth sin(2 pi tone t).

    Each half period solves eqs. 3 and 4 with u replaced by its mean over
    that half, which is what an ideal integrator sees: the high time T1
    satisfies the integral of (1 - u) over it equal to To/2, and the low time
    T2 the integral of (1 + u). For a constant u they are eqs. 3 and 4.
    The output rises at t = 0.
    """
    for name, value in (("depth", depth), ("tone_hz", tone_hz), ("centre_hz", centre_hz), ("duration", duration)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EquationError(f"{name} = {value!r} is not a finite number")
    if not 0 <= depth < 1:
        raise EquationError(f"a depth of {depth:g} overloads the modulator")
    if tone_hz <= 0 or centre_hz <= 0 or duration <= 0:
        raise EquationError("the tone, the centre frequency and the duration must be positive")

    omega = 2 * math.pi * tone_hz
    half = 0.5 / centre_hz

    def moved(start, length):
        return depth * (math.cos(omega * start) - math.cos(omega * (start + length))) / omega

    rising, falling = [0.0], []
    time, level = 0.0, 1
    while time < duration:
        length = brentq(lambda span: span - level * moved(time, span) - half,
                        half / (1 + depth) * 0.999, half / (1 - depth) * 1.001, xtol=1e-15, rtol=1e-14)
        time += length
        (falling if level > 0 else rising).append(time)
        level = -level
    return np.array(rising), np.array(falling)
