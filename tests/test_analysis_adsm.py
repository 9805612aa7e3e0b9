# ============================================================================
# test_analysis_adsm.py    edges, eq. 8 reconstruction and tone figures
# ============================================================================

import math

import numpy as np
import pytest

from nilwatt import NilwattError
from nilwatt.analysis.adsm import (COHERENCE, HARMONICS, AdsmError, crossings, periods, quantise, reconstruct, tone,
                                   uniform)

RATE  = 1000.0
COUNT = 1000


def sine(hz, amplitude, phase=0.0, count=COUNT, rate=RATE):
    return amplitude * np.sin(2 * np.pi * hz * np.arange(count) / rate + phase)


def one_sided_power(samples):
    power = 2 * np.abs(np.fft.rfft(samples)) ** 2 / len(samples) ** 2
    power[0] /= 2
    return power


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_crossings_of_a_square_wave():
    time  = [0.0, 1.0, 2.0, 3.0, 4.0, 6.0, 7.0, 8.0]
    value = [-1.0, -1.0, 1.0, 1.0, 1.0, -1.0, -1.0, 0.6]
    rising, falling = crossings(time, value, 0.25)

    # fractions 1.25/2, 0.75/2 and 1.25/1.6 of each step
    assert rising == pytest.approx([1.625, 7.78125], abs=1e-12)
    assert falling == pytest.approx([4.75], abs=1e-12)


def test_sample_on_the_level_counts_as_below():
    rising, falling = crossings([0.0, 1.0, 2.0, 3.0], [0.0, 0.5, 1.0, 0.5], 0.5)
    assert rising == pytest.approx([1.0], abs=1e-12)
    assert falling == pytest.approx([3.0], abs=1e-12)


def test_quantise_around_a_tick():
    tick = 1e-6
    edges = [3 * tick - 1e-9, 3 * tick, 3 * tick + 1e-9]
    assert list(quantise(edges, 1 / tick)) == [3 * tick, 3 * tick, 4 * tick]


def test_quantise_guard_just_past_its_limit():
    # half the guard past a tick stays on it, twice the guard moves on
    tick = 1e-6
    edges = [3 * tick + 0.5e-9 * tick, 3 * tick + 2e-9 * tick]
    assert list(quantise(edges, 1 / tick)) == [3 * tick, 4 * tick]


def test_quantise_keeps_every_edge_on_a_tick():
    rate = 3e5
    edges = np.arange(1, 2000) / rate
    assert np.array_equal(quantise(edges, rate), edges)


# ----------------------------------------------------------------------------
# Periods
# ----------------------------------------------------------------------------

def test_reconstruct_of_known_edges():
    # a falling edge before the first rising edge and one after the last whole period
    rising, falling = [0.0, 4.0, 8.0], [-1.0, 3.0, 7.0, 9.0]
    middle, t1, t2 = periods(rising, falling)
    assert list(middle) == [2.0, 6.0]
    assert list(t1) == [3.0, 3.0]
    assert list(t2) == [1.0, 1.0]

    middle, u = reconstruct(rising, falling)
    assert list(middle) == [2.0, 6.0]
    assert list(u) == [0.5, 0.5]


def test_reconstruct_of_unequal_periods():
    middle, u = reconstruct([0.0, 4.0, 8.0, 12.0], [3.0, 5.0, 10.0])
    assert list(middle) == [2.0, 6.0, 10.0]
    assert list(u) == [0.5, -0.5, 0.0]


@pytest.mark.parametrize("falling, expected", [
    ([0.0, 6.0], [-1.0, 0.0]),
    ([4.0, 6.0], [1.0, 0.0]),
])
def test_edges_on_one_tick_give_a_full_scale_period(falling, expected):
    assert list(reconstruct([0.0, 4.0, 8.0], falling)[1]) == expected


def test_uniform_between_two_middles():
    # 0.2 + (t - 1) (-0.6 - 0.2)/2 at t = 1.5, 2.0 and 2.5
    time, samples = uniform([1.0, 3.0], [0.2, -0.6], 2.0, 1.5, 3.0)
    assert list(time) == [1.5, 2.0, 2.5]
    assert samples == pytest.approx([0.0, -0.2, -0.4], abs=1e-15)


def test_uniform_just_past_the_last_middle():
    middle, u = [0.5, 1.5, 2.5], [0.0, 1.0, -1.0]
    time, samples = uniform(middle, u, 4.0, 0.5, 2.75)
    assert len(time) == 9
    assert time[-1] == 2.5
    assert samples[-1] == -1.0

    with pytest.raises(AdsmError, match="outside the period middles"):
        uniform(middle, u, 4.0, 0.5, 3.0)
    with pytest.raises(AdsmError, match="outside the period middles"):
        uniform(middle, u, 4.0, 0.25, 2.75)


# ----------------------------------------------------------------------------
# Tone figures
# ----------------------------------------------------------------------------

def test_tone_with_a_known_third_harmonic():
    samples = sine(13, 0.4, 0.3) + sine(39, 0.4e-3, 1.1)
    found = tone(samples, RATE, 13, RATE / 2)
    assert found.amplitude == pytest.approx(0.4, abs=1e-9)
    assert found.hd3_dbc == pytest.approx(20 * math.log10(1e-3), abs=1e-6)
    assert found.thd_db == pytest.approx(20 * math.log10(1e-3), abs=1e-6)
    assert found.sndr_db == pytest.approx(-20 * math.log10(1e-3), abs=1e-6)


def test_tone_snr_and_sndr_of_known_components():
    rate, count, tone_hz, band_hz = 16384.0, 16384, 101, 4000
    amplitude, second = 0.4, 5e-3
    noise = np.random.default_rng(20).normal(0.0, 5e-3, count)
    samples = sine(tone_hz, amplitude, 0.7, count, rate) + sine(2 * tone_hz, second, 2.1, count, rate) + noise

    # noise power of the same bins, from the noise array alone
    power = one_sided_power(noise)
    band = np.arange(1, band_hz + 1)
    harmonics = [order * tone_hz for order in HARMONICS]
    noise_and_harmonic_bins = power[band[band != tone_hz]].sum()
    noise_only = power[band[~np.isin(band, [tone_hz, *harmonics])]].sum()

    found = tone(samples, rate, tone_hz, band_hz)
    signal = amplitude ** 2 / 2
    assert found.snr_db == pytest.approx(10 * math.log10(signal / noise_only), abs=0.2)
    assert found.sndr_db == pytest.approx(10 * math.log10(signal / (noise_and_harmonic_bins + second ** 2 / 2)),
                                          abs=0.2)
    assert found.snr_db - found.sndr_db > 2.0


@pytest.mark.parametrize("second, third", [(1e-2, 1e-3), (1e-3, 1e-2)])
def test_hd3_is_the_third_harmonic_in_both_orders(second, third):
    samples = sine(13, 0.4) + sine(26, 0.4 * second, 0.5) + sine(39, 0.4 * third, 1.5)
    found = tone(samples, RATE, 13, RATE / 2)
    assert found.hd3_dbc == pytest.approx(20 * math.log10(third), abs=1e-6)
    assert found.thd_db == pytest.approx(10 * math.log10(second ** 2 + third ** 2), abs=1e-6)


@pytest.mark.parametrize("band_hz, counted", [(40, False), (60, True)])
def test_harmonic_outside_the_band_is_left_out(band_hz, counted):
    # a 4th harmonic at 52 Hz, ten times the 3rd, only inside a 60 Hz band
    samples = sine(13, 0.4) + sine(39, 0.4e-3) + sine(52, 0.4e-2)
    found = tone(samples, RATE, 13, band_hz)
    distortion = 1e-3 ** 2 + (1e-2 ** 2 if counted else 0.0)
    assert found.thd_db == pytest.approx(10 * math.log10(distortion), abs=1e-6)
    assert found.sndr_db == pytest.approx(-10 * math.log10(distortion), abs=1e-6)
    assert found.hd3_dbc == pytest.approx(-60.0, abs=1e-6)


@pytest.mark.parametrize("spur", [0.3, 0.03])
def test_tone_bin_follows_the_tone_in_both_orders(spur):
    # a spur at 29 Hz, no harmonic of 13 Hz, above and below the tone
    found = tone(sine(13, 0.1) + sine(29, spur), RATE, 13, RATE / 2)
    assert found.amplitude == pytest.approx(0.1, abs=1e-9)
    assert found.sndr_db == pytest.approx(20 * math.log10(0.1 / spur), abs=1e-6)
    assert found.snr_db == pytest.approx(found.sndr_db, abs=1e-6)


@pytest.mark.parametrize("offset, coherent", [(0.5, True), (-0.5, True), (2.0, False), (-2.0, False)])
def test_coherence_just_past_its_limit(offset, coherent):
    # the bins are 1 Hz apart, so the offset in Hz is the offset in bins
    tone_hz = 13 + offset * COHERENCE
    if coherent:
        assert tone(sine(13, 0.4), RATE, tone_hz, RATE / 2).amplitude == pytest.approx(0.4, abs=1e-9)
    else:
        with pytest.raises(AdsmError, match="not coherent"):
            tone(sine(13, 0.4), RATE, tone_hz, RATE / 2)


def test_band_just_past_nyquist():
    assert tone(sine(13, 0.4), RATE, 13, RATE / 2).amplitude == pytest.approx(0.4, abs=1e-9)
    with pytest.raises(AdsmError, match="beyond Nyquist"):
        tone(sine(13, 0.4), RATE, 13, RATE / 2 + RATE / COUNT)


def test_third_harmonic_just_past_the_band():
    assert tone(sine(13, 0.4), RATE, 13, 39).amplitude == pytest.approx(0.4, abs=1e-9)
    with pytest.raises(AdsmError, match="third harmonic"):
        tone(sine(13, 0.4), RATE, 13, 38)


def test_record_of_two_tone_cycles():
    assert tone(sine(2, 0.4), RATE, 2, 6).amplitude == pytest.approx(0.4, abs=1e-9)
    with pytest.raises(AdsmError, match="two tone cycles"):
        tone(sine(1, 0.4), RATE, 1, 6)


def test_tone_outside_the_band_fails():
    with pytest.raises(AdsmError, match="tone at 13 Hz lies outside"):
        tone(sine(13, 0.4), RATE, 13, 12)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("time, value, message", [
    ([], [], "too short"),
    ([0.0], [1.0], "too short"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "3 samples and value 2"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], "not finite"),
    ([0.0, math.inf, 2.0], [0.0, 1.0, 0.0], "not finite"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "does not rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "does not rise"),
])
def test_garbled_waveforms_fail(time, value, message):
    with pytest.raises(AdsmError, match=message):
        crossings(time, value, 0.5)


@pytest.mark.parametrize("times, rate, message", [
    ([1.0], 0.0, "finite positive"),
    ([1.0], -1e6, "finite positive"),
    ([1.0], math.inf, "finite positive"),
    ([1.0], math.nan, "finite positive"),
    ([1.0, math.nan], 1e6, "not finite"),
])
def test_garbled_quantise_fails(times, rate, message):
    with pytest.raises(AdsmError, match=message):
        quantise(times, rate)


@pytest.mark.parametrize("rising, falling, message", [
    ([], [1.0], "no rising edges"),
    ([0.0, 4.0], [], "no falling edges"),
    ([0.0], [1.0], "no whole period"),
    ([0.0, 4.0, 8.0], [1.0, 9.0], "at 4 s and 8 s have no falling edge"),
    ([0.0, 4.0, 8.0], [1.0, 2.0, 5.0], "from 0 s to 4 s holds two falling edges"),
    ([0.0, 4.0, 8.0], [1.0, 5.0, 6.0], "from 4 s to 8 s holds two falling edges"),
    ([0.0, 4.0], [-2.0, -1.0], "have no falling edge"),
    ([0.0, 4.0, 4.0], [1.0, 5.0], "rising edges do not rise"),
    ([0.0, 4.0], [math.nan], "not finite"),
])
def test_edges_that_do_not_alternate_fail(rising, falling, message):
    for function in (periods, reconstruct):
        with pytest.raises(AdsmError, match=message):
            function(rising, falling)


@pytest.mark.parametrize("middle, u, message", [
    ([1.0], [0.5], "two periods"),
    ([], [], "two periods"),
    ([1.0, 2.0], [0.5], "carry 1 values of u"),
    ([1.0, 1.0], [0.5, 0.5], "do not rise"),
    ([1.0, 2.0], [0.5, math.nan], "not finite"),
])
def test_garbled_uniform_fails(middle, u, message):
    with pytest.raises(AdsmError, match=message):
        uniform(middle, u, 10.0, 1.0, 2.0)


def test_empty_grid_fails():
    with pytest.raises(AdsmError, match="holds no sample"):
        uniform([1.0, 2.0], [0.5, 0.5], 10.0, 1.5, 1.5)


@pytest.mark.parametrize("samples, message", [
    ([], "two tone cycles"),
    (np.where(np.arange(COUNT) == 7, math.nan, sine(13, 0.4)), "not finite"),
    (np.zeros(COUNT), "no power"),
])
def test_garbled_records_fail(samples, message):
    with pytest.raises(AdsmError, match=message):
        tone(samples, RATE, 13, RATE / 2)


def test_failures_are_project_errors():
    with pytest.raises(NilwattError):
        tone(sine(13, 0.4), 0.0, 13, RATE / 2)
