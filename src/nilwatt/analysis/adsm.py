# ============================================================================
# adsm.py    eq. 8 reconstruction, spectrum and tone figures
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from nilwatt import NilwattError

HARMONICS = (2, 3, 4, 5)

# A tone further than this from a bin, in bins, is not coherent
COHERENCE = 1e-6

# Take this fraction of a tick or bin off before rounding to a whole one, so
# that a value meant to sit on a tick stays there despite rounding error.
TICK_GUARD = 1e-9


class AdsmError(NilwattError):
    pass


@dataclass(frozen=True)
class Tone:
    amplitude: float
    sndr_db:   float
    snr_db:    float
    hd3_dbc:   float
    thd_db:    float


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, value, level) -> tuple:
    """(rising, falling) times where value crosses level, each between the two samples around it.

    A sample exactly on the level counts as below it.
    """
    time, value = _array(time, "time"), _array(value, "value")
    if len(time) != len(value):
        raise AdsmError(f"time holds {len(time)} samples and value {len(value)}")
    if len(time) < 2:
        raise AdsmError(f"a waveform of {len(time)} samples is too short to cross a level")
    backwards = np.flatnonzero(np.diff(time) <= 0)
    if backwards.size:
        raise AdsmError(f"time does not rise after {time[backwards[0]]:.6g} s")
    level = _number(level, "the level")

    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    found = time[index] + fraction * (time[index + 1] - time[index])
    up = above[index + 1]
    return found[up], found[~up]


def quantise(times, rate_hz) -> np.ndarray:
    """Each edge moved to the first tick of a sampler at rate_hz at or after it."""
    rate = _number(rate_hz, "the sampler rate", positive=True)
    times = _array(times, "the edge times")
    return np.ceil(times * rate - TICK_GUARD) / rate


# ----------------------------------------------------------------------------
# Periods
# ----------------------------------------------------------------------------

def periods(rising, falling) -> tuple:
    """(middle, t1, t2) of every whole period, each from a rising edge to the next.

    Falling edges pair with rising edges in turn, so edges quantised onto
    one tick give a T1 or T2 of zero. A falling edge on the first rising
    edge ends the first high time.
    """
    rising, falling = _edges(rising, "rising"), _edges(falling, "falling")
    count = len(rising) - 1
    if count < 1:
        raise AdsmError("the edges hold no whole period")

    # one falling edge for each period
    falling = falling[falling >= rising[0]]
    paired = np.full(count, np.inf)
    paired[:min(count, len(falling))] = falling[:count]
    following = falling[1:count + 1]
    missing = np.flatnonzero(paired > rising[1:])
    extra = np.flatnonzero(following < rising[1:len(following) + 1])
    if missing.size or extra.size:
        first = int(min(np.concatenate((missing, extra))))
        start, stop = rising[first], rising[first + 1]
        if first in missing:
            raise AdsmError(f"the rising edges at {start:.6g} s and {stop:.6g} s have no falling edge between them")
        raise AdsmError(f"the period from {start:.6g} s to {stop:.6g} s holds two falling edges")

    middle = (rising[:-1] + rising[1:]) / 2
    return middle, paired - rising[:-1], rising[1:] - paired


def reconstruct(rising, falling) -> tuple:
    """(middle, u) of every whole period by eq. 8, u = (T1 - T2)/(T1 + T2)."""
    middle, t1, t2 = periods(rising, falling)
    return middle, (t1 - t2) / (t1 + t2)


def uniform(middle, u, rate_hz, start, stop) -> tuple:
    """(time, samples) of u at rate_hz from start to before stop, linear between period middles."""
    middle, u = _array(middle, "the period middles"), _array(u, "u")
    if len(middle) != len(u):
        raise AdsmError(f"{len(middle)} period middles carry {len(u)} values of u")
    if len(middle) < 2:
        raise AdsmError(f"interpolation needs two periods or more, not {len(middle)}")
    if np.any(np.diff(middle) <= 0):
        raise AdsmError("the period middles do not rise")
    rate = _number(rate_hz, "the grid rate", positive=True)
    start, stop = _number(start, "the grid start"), _number(stop, "the grid stop")

    count = math.ceil((stop - start) * rate - TICK_GUARD)
    if count < 1:
        raise AdsmError(f"the grid from {start:.6g} s to {stop:.6g} s holds no sample")
    time = start + np.arange(count) / rate

    # no extrapolation
    if time[0] < middle[0] or time[-1] > middle[-1]:
        raise AdsmError(f"the grid from {time[0]:.6g} s to {time[-1]:.6g} s reaches outside the period middles "
                        f"from {middle[0]:.6g} s to {middle[-1]:.6g} s")
    return time, np.interp(time, middle, u)


# ----------------------------------------------------------------------------
# Tone figures
# ----------------------------------------------------------------------------

def tone(samples, rate_hz, tone_hz, band_hz) -> Tone:
    """Figures of one coherent tone from the real FFT of the whole record, rectangular window."""
    samples = _array(samples, "the samples")
    rate = _number(rate_hz, "the sample rate", positive=True)
    tone_hz = _number(tone_hz, "the tone frequency", positive=True)
    band_hz = _number(band_hz, "the band", positive=True)
    count = len(samples)

    # tone and band in bins
    cycles = tone_hz * count / rate
    if cycles < 2 - COHERENCE:
        raise AdsmError(f"the record of {count / rate:.6g} s is shorter than two tone cycles")
    tone_bin = round(cycles)
    if abs(cycles - tone_bin) > COHERENCE:
        raise AdsmError(f"the tone at {tone_hz:.9g} Hz is not coherent, it lies {cycles - tone_bin:+.3g} of a bin "
                        f"from bin {tone_bin}")
    reach = band_hz * count / rate
    if reach > count / 2 + TICK_GUARD:
        raise AdsmError(f"the band of {band_hz:.6g} Hz reaches beyond Nyquist at {rate / 2:.6g} Hz")
    top = math.floor(reach + TICK_GUARD)
    if tone_bin > top:
        raise AdsmError(f"the tone at {tone_hz:.6g} Hz lies outside the band of {band_hz:.6g} Hz")
    if 3 * tone_bin > top:
        raise AdsmError(f"the third harmonic at {3 * tone_hz:.6g} Hz lies outside the band of {band_hz:.6g} Hz")

    # one-sided power, each bin the mean square it carries
    spectrum = np.fft.rfft(samples)
    weight = np.full(len(spectrum), 2.0)
    weight[0] = 1.0
    if count % 2 == 0:
        weight[-1] = 1.0
    power = weight * np.abs(spectrum) ** 2 / count ** 2
    signal = power[tone_bin]
    if signal == 0:
        raise AdsmError(f"the tone bin at {tone_hz:.6g} Hz holds no power")

    # in-band sums
    harmonics = [order * tone_bin for order in HARMONICS if order * tone_bin <= top]
    noise = np.zeros(len(power), dtype=bool)
    noise[1:top + 1] = True
    noise[tone_bin] = False
    noise_and_distortion = power[noise].sum()
    noise[harmonics] = False

    return Tone(
        amplitude = float(2 * abs(spectrum[tone_bin]) / count),
        sndr_db   = _decibels(signal, noise_and_distortion),
        snr_db    = _decibels(signal, power[noise].sum()),
        hd3_dbc   = _decibels(power[3 * tone_bin], signal),
        thd_db    = _decibels(power[harmonics].sum(), signal),
    )


def _decibels(numerator, denominator) -> float:
    # Let a sum of exactly zero give an infinite figure, as it is what the record holds
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(np.float64(numerator) / np.float64(denominator)))


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def _array(values, name) -> np.ndarray:
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise AdsmError(f"{name} is not a list of numbers") from None
    if values.ndim != 1:
        raise AdsmError(f"{name} is not a list of numbers")
    if not np.all(np.isfinite(values)):
        raise AdsmError(f"{name} holds a value that is not finite")
    return values


def _edges(values, sense) -> np.ndarray:
    values = _array(values, f"the {sense} edges")
    if len(values) == 0:
        raise AdsmError(f"there are no {sense} edges")
    if np.any(np.diff(values) <= 0):
        raise AdsmError(f"the {sense} edges do not rise")
    return values


def _number(value, name, positive=False) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value) or (positive and value <= 0):
        raise AdsmError(f"{name} is not a finite{' positive' * positive} number")
    return value
