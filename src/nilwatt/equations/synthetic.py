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


# ----------------------------------------------------------------------------
# Loop with a comparator delay
# ----------------------------------------------------------------------------

# Draw the first edge from this seed, so that no edge of a record sits on a
# sampler tick and the run repeats
SEED = 17


def delayed_edges(depth, tone_hz, ramp, delay, duration, tick, offset=0.0) -> tuple:
    """(rising, falling) edge times in s of an ideal integrator and a comparator with hysteresis and delay.

    The integrator holds y in time units, dy/dt = u - s, with
    u = offset + depth sin(2 pi tone t) and s = +1 or -1 the output. The
    comparator trips where y crosses -ramp while s is high or +ramp while s
    is low, and the output flips a time delay later, so that ramp is
    H C1/(2 IB) of eq. 3 and a constant u gives eqs. 3 and 4. The output
    rises at an instant drawn from SEED within the first sampler tick.
    """
    for name, value in (("depth", depth), ("tone_hz", tone_hz), ("ramp", ramp), ("delay", delay),
                        ("duration", duration), ("tick", tick), ("offset", offset)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EquationError(f"{name} = {value!r} is not a finite number")
    if depth < 0 or abs(offset) + depth >= 1:
        raise EquationError(f"a depth of {depth:g} on an offset of {offset:g} overloads the modulator")
    if delay < 0:
        raise EquationError(f"a negative delay of {delay:g} s cannot be")
    if tone_hz <= 0 or ramp <= 0 or duration <= 0 or tick <= 0:
        raise EquationError("the tone, the ramp, the duration and the tick must be positive")

    omega = 2 * math.pi * tone_hz
    peak = abs(offset) + depth

    def moved(start, stop):
        return offset * (stop - start) + depth * (math.cos(omega * start) - math.cos(omega * stop)) / omega

    # start where a constant input would leave the state at a rising edge
    time = float(np.random.default_rng(SEED).uniform(0.0, tick))
    level = 1
    state = ramp + delay * (1 + offset + depth * math.sin(omega * time))
    rising, falling = [time], []

    while time < duration:
        distance = level * state + ramp
        length = brentq(lambda span: level * (state + moved(time, time + span)) - span + ramp,
                        distance / (1 + peak) * 0.999, distance / (1 - peak) * 1.001, xtol=1e-15, rtol=1e-14)
        trip = time + length
        time = trip + delay
        state = -level * ramp + moved(trip, time) - level * delay
        (falling if level > 0 else rising).append(time)
        level = -level
    return np.array(rising), np.array(falling)
