# ============================================================================
# test_equations.py    the engine against hand values and the closed loop
# ============================================================================

import math

import numpy as np
import pytest
import sympy

from nilwatt.devices.extract import thermal_voltage
from nilwatt.devices.lookup import DeviceTables
from nilwatt.equations import EquationError, lossy, noise, offset, period, snr, synthetic, transconductor

UT27 = thermal_voltage(27.0)


# ----------------------------------------------------------------------------
# Period and duty cycle
# ----------------------------------------------------------------------------

def test_duty_period_and_recovery_follow_from_eqs_3_and_4():
    assert sympy.simplify(period.DUTY - (1 + period.U) / 2) == 0
    assert sympy.simplify(period.PERIOD - 4 * (period.RAMP + period.TAU) / (1 - period.U**2)) == 0
    assert sympy.simplify(period.RECOVERY - period.U) == 0


def test_period_at_a_hand_point():
    # H 8 mV, C1 50 pF, IB 5 nA: a = 40 us; tau 20 us; u = 0.5 gives 4 (60 us) / 0.75
    assert period.period(8e-3, 50e-12, 5e-9, 20e-6, 0.5) == pytest.approx(320e-6, rel=1e-12)
    high, low = period.half_periods(8e-3, 50e-12, 5e-9, 20e-6, 0.5)
    assert (high, low) == (pytest.approx(240e-6), pytest.approx(80e-6))
    assert period.centre_frequency(8e-3, 50e-12, 5e-9, 20e-6) == pytest.approx(1 / 240e-6)
    assert period.modulation_depth(80e-9, 50e-3, 5e-9) == pytest.approx(0.4)


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(EquationError, match="not a finite number"):
        period.period(math.nan, 50e-12, 5e-9, 20e-6)
    with pytest.raises(EquationError, match="no finite real value|cannot be evaluated"):
        period.period(8e-3, 50e-12, 5e-9, 20e-6, 1.0)


# ----------------------------------------------------------------------------
# Lossy loop
# ----------------------------------------------------------------------------

def test_closed_loop_without_loss_gives_eq_7():
    # With Ro a million times Ro C1 the loop is ideal to 1e-6.
    h, e = 1e-7, 0.5e-7
    for u in (0.0, 0.3, -0.6):
        high, low = lossy.half_periods_exact(u, h, e)
        assert high == pytest.approx(2 * (h + e) / (1 - u), rel=1e-5)
        assert low == pytest.approx(2 * (h + e) / (1 + u), rel=1e-5)


def test_differential_x_gives_the_period_of_the_closed_loop():
    # No delay: the loss lengthens the period by x^2/3 with x = H/(2 IB Ro),
    # and the printed x = H/(IB Ro) would give four times that.
    h = 0.1
    exact = sum(lossy.half_periods_exact(0.0, h, 0.0)) / (4 * h) - 1
    assert exact == pytest.approx(h**2 / 3, rel=0.02)
    assert (2 * h)**2 / 3 > 3.5 * exact

    ro, c1, ib = 1e7, 50e-12, 5e-9
    assert lossy.loss_factor(h * 2 * ib * ro, c1, ib, 0.0, ro) == pytest.approx(h)
    assert lossy.period_lossy(h * 2 * ib * ro, c1, ib, 0.0, ro) / (ro * c1) == pytest.approx(4 * h * (1 + h**2 / 3))


def test_delay_adds_a_first_order_term_that_eq_9_lacks():
    # To/(Ro C1) = 4 (h + e) - 2 e (2 h + e) + O(x^3), in units of Ro C1
    h = e = 0.01
    exact = sum(lossy.half_periods_exact(0.0, h, e))
    assert exact - 4 * (h + e) == pytest.approx(-2 * e * (2 * h + e), rel=0.05)


@pytest.mark.parametrize("x", [0.1, 0.15, 0.2])
def test_eq_11_against_the_closed_loop_at_three_points(x):
    # delay a third of the ramp term, as the compare bench has it
    h, e = 0.75 * x, 0.25 * x
    ro, c1, ib = 1e7, 50e-12, 5e-9
    predicted = lossy.hd3(h * 2 * ib * ro, c1, ib, e * ro * c1, ro, 0.2)
    assert predicted == pytest.approx(x**2 * 0.04 / 6, rel=1e-9)
    assert predicted / lossy.hd3_exact(0.2, h, e) == pytest.approx(1.0, abs=0.15)


def cubic_fit(h, e):
    """(c1, c3) of the closed loop's recovered u = c1 u + c3 u^3 + c5 u^5, from small inputs."""
    inputs = np.array([0.01, 0.02, 0.04, 0.08])
    recovered = [lossy.recovered_exact(u, h, e) for u in inputs]
    c1, c3, _ = np.linalg.lstsq(np.vstack([inputs, inputs**3, inputs**5]).T, recovered, rcond=None)[0]
    return c1, c3


def test_eq_10_cubic_term_against_the_closed_loop():
    h = 0.05
    c1, c3 = cubic_fit(h, 0.0)
    assert c3 / c1 == pytest.approx(2 / 3 * h**2, rel=0.01)

    # The loop also scales u by 1 + (2/3) x^2, which eq. 10 leaves out and
    # which does not move HD3.
    assert c1 - 1 == pytest.approx(2 / 3 * h**2, rel=0.01)


def test_closed_loop_refuses_a_stalled_loop():
    with pytest.raises(EquationError, match="stops"):
        lossy.half_periods_exact(0.9, 0.2, 0.0)
    with pytest.raises(EquationError, match="h > 0"):
        lossy.half_periods_exact(0.0, 0.0, 0.1)


def test_third_harmonic_of_a_known_cubic():
    # u + c u^3 for a sine of depth a has b3/b1 = (c a^2/4) / (1 + 3 c a^2/4)
    c, depth = 0.05, 0.2
    points = [depth * math.sin(angle) + c * (depth * math.sin(angle))**3 for angle in lossy.QUARTER]
    assert lossy.third_harmonic(points) == pytest.approx((c * depth**2 / 4) / (1 + 3 * c * depth**2 / 4), rel=1e-9)
    with pytest.raises(EquationError, match="4 finite points"):
        lossy.third_harmonic(points[:3])
    with pytest.raises(EquationError, match="4 finite points"):
        lossy.third_harmonic([*points[:3], math.nan])


# ----------------------------------------------------------------------------
# Transconductor
# ----------------------------------------------------------------------------

def test_m_of_equal_aspect_ratios_is_one_third_and_nulls_hd3():
    assert transconductor.linearising_m(1.0) == pytest.approx(1 / 3)
    assert transconductor.linearising_m(2.0) == pytest.approx(1 / 4)
    assert transconductor.hd3(1 / 3, 0.4, 0.8, 0.45, 0.05, 1.4, 27.0) == pytest.approx(0.0, abs=1e-15)


def test_eq_12_at_a_hand_point():
    # (1/16)(0.5 - 1/3) 0.16 / (0.8 - 0.225) (0.05 / (2.8 UT))^2
    hand = (1 / 16) * (1 / 6) * 0.16 / 0.575 * (0.05 / (2 * 1.4 * UT27))**2
    assert transconductor.hd3(0.5, 0.4, 0.8, 0.45, 0.05, 1.4, 27.0) == pytest.approx(hand, rel=1e-12)
    with pytest.raises(EquationError, match="below VDD/2"):
        transconductor.hd3(0.5, 0.4, 0.2, 0.45, 0.05, 1.4, 27.0)


def test_eq_12_from_the_tables_at_a_hand_point():
    pfet = DeviceTables("pfet_01v8_lvt")
    body = pfet.with_well("gmb_gm", "tt", 27, l=4, vgs=0.2, vsb=-0.1)
    n = 1 / (UT27 * pfet.at("gm_id_per_v", "tt", 27, l=4, vgs=0.2, vds=0.2))
    hand = (1 / 16) * (0.5 - 1 / 3) * 4 * body**2 * (0.05 / (2 * n * UT27))**2
    assert transconductor.hd3_from_tables(0.5, 0.05, pfet, "tt", 27, 4, 0.2, 0.1) == pytest.approx(hand, rel=1e-9)


# ----------------------------------------------------------------------------
# Noise, SNR and offset
# ----------------------------------------------------------------------------

def test_eq_21_at_a_hand_point():
    hand = 2 * 1.4 * 1.380649e-23 * 300.15 / (60e-9)**2 * (2e-7 + 2e-7 + 3e-7 + 2e-7)
    assert noise.thermal_density(1.4, 27.0, 60e-9, 1e-7, 1e-7, 1e-7, 1e-7) == pytest.approx(hand, rel=1e-12)


def test_eq_22_at_a_hand_point():
    gm = {6: 1e-7, 8: 2e-7, 24: 3e-7, 25: 4e-7}
    areas = {6: (1e-5, 2e-6), 8: (2e-5, 2e-6), 24: (3e-5, 2e-6), 25: (4e-5, 2e-6)}
    hand = 1 / (10 * 8e-3 * (5e-8)**2) * (2 * 1e-24 * 1e-14 / 2e-11 + 2 * 2e-24 * 4e-14 / 4e-11
                                         + 3 * 2e-24 * 9e-14 / 6e-11 + 2 * 1e-24 * 16e-14 / 8e-11)
    assert noise.flicker_density(10, 8e-3, 5e-8, 1e-24, 2e-24, gm, areas) == pytest.approx(hand, rel=1e-12)


def test_eqs_23_to_25_at_hand_points():
    # 0.75 (1e6)^2 / (60 2e3) 0.16 = 1e6
    assert snr.digital(1e6, 60, 2e3, 0.4) == pytest.approx(1e6, rel=1e-12)
    assert snr.digital_db(1e6, 60, 2e3, 0.4) == pytest.approx(60.0)
    assert snr.analog_db(0.02, 4e-12) == pytest.approx(20 * math.log10(0.02 / 2e-6))
    assert snr.total_db(60.0, 60.0) == pytest.approx(60 - 10 * math.log10(2))
    for first, second in ((50.0, 70.0), (70.0, 50.0)):
        assert snr.total_db(first, second) == pytest.approx(-10 * math.log10(1e-5 + 1e-7))
    with pytest.raises(EquationError):
        snr.total_db(math.nan, 60.0)


def test_derived_eq_24_is_half_the_printed_form():
    assert sympy.simplify(snr.SNR_DIGITAL_DERIVED / snr.SNR_DIGITAL) == sympy.Rational(1, 2)

    # 0.375 (1e6)^2 / (60 2e3) 0.16 = 5e5
    assert snr.digital(1e6, 60, 2e3, 0.4, derived=True) == pytest.approx(5e5, rel=1e-12)
    assert snr.digital_db(1e6, 60, 2e3, 0.4, derived=True) == pytest.approx(60.0 - 10 * math.log10(2))


def test_eqs_28_and_29_at_hand_points():
    areas = {6: (40e-6, 10e-6), 8: (20e-6, 10e-6), 24: (10e-6, 10e-6), 25: (5e-6, 10e-6)}
    avn, avp = 7.7e-9, 15.4e-9
    hand_ib = 5e-9 / (1.4 * UT27) * math.sqrt(avn**2 / 1e-10 + avp**2 / 5e-11)
    assert offset.dac_current_sigma(5e-9, 1.4, 27.0, avn, avp, areas) == pytest.approx(hand_ib, rel=1e-12)

    gm = {6: 2e-7, 8: 1e-7, 24: 1.5e-7, 25: 1.5e-7}
    hand = 2e-7 / 6e-8 * math.sqrt(avp**2 / 4e-10 + 0.25 * avn**2 / 2e-10 + 0.5625 * avn**2 / 1e-10
                                   + 0.5625 * avp**2 / 5e-11)
    assert offset.offset_sigma(gm, 6e-8, avn, avp, areas) == pytest.approx(hand, rel=1e-12)


def test_comparator_term_by_hand():
    # 9 mV of comparator offset behind a gain of 18 is 0.5 mV at the input,
    # which beside 2 mV of eq. 29 gives sqrt(4.25) mV
    assert offset.comparator_term(9e-3, 18.0) == pytest.approx(0.5e-3, rel=1e-12)
    assert offset.total_offset_sigma(2e-3, 9e-3, 18.0) == pytest.approx(math.sqrt(4.25) * 1e-3, rel=1e-12)
    assert offset.integrator_gain_needed(9e-3) == pytest.approx(9e-3 / 0.625e-3, rel=1e-12)


def test_gain_needed_just_past_the_share():
    gain = offset.integrator_gain_needed(13e-3)
    assert offset.comparator_term(13e-3, gain * 0.99) > 0.25 * offset.OFFSET_TARGET
    assert offset.comparator_term(13e-3, gain * 1.01) < 0.25 * offset.OFFSET_TARGET


@pytest.mark.parametrize("sigma, gain", [(9e-3, 0.0), (9e-3, -3.0), (9e-3, math.nan), (-1e-3, 20.0), (math.inf, 20.0)])
def test_comparator_term_refuses(sigma, gain):
    with pytest.raises(ValueError):
        offset.comparator_term(sigma, gain)


def test_gain_needed_refuses_a_share_out_of_range():
    with pytest.raises(ValueError):
        offset.integrator_gain_needed(9e-3, share=0.0)


# ----------------------------------------------------------------------------
# Synthetic modulator
# ----------------------------------------------------------------------------

def test_synthetic_edges_without_input_are_half_periods():
    rising, falling = synthetic.edges(0.0, 10.0, 2e3, 0.01)
    assert rising[:3] == pytest.approx([0.0, 500e-6, 1000e-6], abs=1e-15)
    assert falling[:3] == pytest.approx([250e-6, 750e-6, 1250e-6], abs=1e-15)


def test_synthetic_half_period_meets_the_integral_of_eq_3():
    depth, tone, centre = 0.4, 10.0, 2e3
    rising, falling = synthetic.edges(depth, tone, centre, 0.02)
    start, end = rising[5], falling[5]
    omega = 2 * math.pi * tone
    mean_u = depth * (math.cos(omega * start) - math.cos(omega * end)) / omega / (end - start)
    # eq. 3 with u replaced by its mean over the high time
    assert end - start == pytest.approx(0.5 / centre / (1 - mean_u), rel=1e-12)


@pytest.mark.parametrize("arguments, message", [
    ((1.0, 10.0, 2e3, 0.1), "overloads"),
    ((0.4, -10.0, 2e3, 0.1), "positive"),
    ((0.4, 10.0, math.nan, 0.1), "not a finite number"),
])
def test_synthetic_refuses_bad_inputs(arguments, message):
    with pytest.raises(EquationError, match=message):
        synthetic.edges(*arguments)


def test_delayed_loop_at_zero_input_runs_at_eq_7():
    # a = 90 us and tau = 30 us give To = 4 (a + tau) = 480 us, half of it high
    rising, falling = synthetic.delayed_edges(0.0, 10.0, 90e-6, 30e-6, 0.01, 1e-6)
    count = len(falling)
    assert np.diff(rising) == pytest.approx(np.full(len(rising) - 1, 480e-6), rel=1e-9)
    assert falling - rising[:count] == pytest.approx(np.full(count, 240e-6), rel=1e-9)


def test_delayed_loop_at_constant_input_follows_eqs_3_and_4():
    # u = 0.4, a = 90 us, tau = 30 us. The output rises with the state at
    # a + 1.4 tau = 132 us, which falls at 0.6 to -a in 370 us, and the
    # delay adds 30 us, so T1 = 400 us. It falls with the state at
    # -a - 0.6 tau = -108 us, which rises at 1.4 to a in 141.43 us, so
    # T2 = 171.43 us.
    rising, falling = synthetic.delayed_edges(0.0, 10.0, 90e-6, 30e-6, 0.01, 1e-6, offset=0.4)
    count = len(falling)
    high, low = falling - rising[:count], rising[1:count + 1] - falling[:len(rising) - 1]
    assert high == pytest.approx(np.full(count, 400e-6), rel=1e-9)
    assert low == pytest.approx(np.full(len(low), 1.2e-3 / 7), rel=1e-9)

    # eqs. 3 and 4 at H = 9 mV, C1 = 50 pF, IB = 2.5 nA, which make a = 90 us
    assert period.half_periods(9e-3, 50e-12, 2.5e-9, 30e-6, 0.4) == pytest.approx((400e-6, 1.2e-3 / 7), rel=1e-12)


def test_delayed_loop_starts_off_the_sampler_grid():
    rising, falling = synthetic.delayed_edges(0.4, 10.0, 90e-6, 30e-6, 0.05, 1e-6)
    again, _ = synthetic.delayed_edges(0.4, 10.0, 90e-6, 30e-6, 0.05, 1e-6)
    assert 0 < rising[0] < 1e-6
    assert np.array_equal(rising, again)
    ticks = np.concatenate((rising, falling)) * 1e6
    assert np.abs(ticks - np.round(ticks)).min() > 1e-6


@pytest.mark.parametrize("arguments, extra, message", [
    ((math.nan, 10.0, 90e-6, 30e-6, 0.01, 1e-6), {}, "not a finite number"),
    ((0.4, 10.0, 90e-6, math.inf, 0.01, 1e-6), {}, "not a finite number"),
    ((1.0, 10.0, 90e-6, 30e-6, 0.01, 1e-6), {}, "overloads"),
    ((0.5, 10.0, 90e-6, 30e-6, 0.01, 1e-6), {"offset": -0.5}, "overloads"),
    ((0.4, 10.0, 90e-6, -1e-6, 0.01, 1e-6), {}, "negative delay"),
    ((0.4, 10.0, 90e-6, 30e-6, 0.01, 0.0), {}, "positive"),
])
def test_delayed_loop_refuses_bad_inputs(arguments, extra, message):
    with pytest.raises(EquationError, match=message):
        synthetic.delayed_edges(*arguments, **extra)
