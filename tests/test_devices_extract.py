# ============================================================================
# test_devices_extract.py    slope factor, second opinions and Pelgrom fit
# ============================================================================

import math

import numpy as np
import pytest

from nilwatt.devices import DeviceError
from nilwatt.devices.extract import (GM_ID_TOLERANCE, GMB_N_TOLERANCE, PELGROM_TOLERANCE, WEAK_FLOOR, Opinion,
                                     PairSpread, body_opinion, body_step_opinion, gate_at_current, gm_id_opinion,
                                     pair_spread, pelgrom_fit, pelgrom_opinion, slope_factor, thermal_voltage, worst)

UT27 = thermal_voltage(27.0)


def exponential(vgs, n, current_at_zero=1e-9, temp=27.0):
    return current_at_zero * np.exp(np.asarray(vgs) / (n * thermal_voltage(temp)))


# ----------------------------------------------------------------------------
# Slope factor
# ----------------------------------------------------------------------------

def test_thermal_voltage_at_room_temperature():
    # k T / q at 300.15 K, from the constants by hand
    assert UT27 == pytest.approx(1.380649e-23 * 300.15 / 1.602176634e-19, rel=1e-6)


def test_slope_of_a_pure_exponential():
    vgs = np.arange(-0.3, 0.3001, 0.005)
    found = slope_factor(vgs, exponential(vgs, 1.4), 27.0, squares=1.0)
    assert found.n == pytest.approx(1.4, rel=1e-9)


def test_least_slope_factor_in_both_orders():
    vgs = np.arange(0.0, 0.4001, 0.005)
    bend = len(vgs) // 2

    # steep below the bend, shallow above, and the reverse
    for low, high in ((1.3, 1.5), (1.5, 1.3)):
        log_current = np.where(vgs < vgs[bend], vgs / (low * UT27),
                               vgs[bend] / (low * UT27) + (vgs - vgs[bend]) / (high * UT27))
        found = slope_factor(vgs, 1e-9 * np.exp(log_current), 27.0, squares=1.0)
        assert found.n == pytest.approx(min(low, high), rel=1e-6)
        assert (found.vgs < vgs[bend]) == (low < high)


def test_floor_leaves_out_points_just_below_it():
    vgs = np.array([0.0, 0.01, 0.02, 0.03, 0.04])
    current = np.array([0.99, 2.0, 2.8, 3.6, 4.4]) * WEAK_FLOOR

    # The steepest slope lies at the bottom, 1 % under the floor for one
    # square and 1 % over it for 0.98 squares.
    below = slope_factor(vgs, current, 27.0, squares=1.0)
    above = slope_factor(vgs, current, 27.0, squares=0.98)
    assert below.index == 1
    assert above.index == 0
    assert above.n < below.n


def test_no_point_above_the_floor_fails():
    vgs = np.array([0.0, 0.01, 0.02])
    with pytest.raises(DeviceError, match="weak inversion"):
        slope_factor(vgs, np.array([1, 2, 3]) * 0.1 * WEAK_FLOOR, 27.0, squares=1.0)


@pytest.mark.parametrize("vgs, current, message", [
    ([], [], "too short"),
    ([0.0, 0.1], [1e-9, 2e-9], "too short"),
    ([0.0, 0.1, 0.2], [1e-9, math.nan, 3e-9], "not finite"),
    ([0.0, 0.1, 0.2], [1e-9, 0.0, 3e-9], "not positive"),
    ([0.0, 0.2, 0.1], [1e-9, 2e-9, 3e-9], "do not rise"),
    ([0.0, 0.1, 0.2], [1e-9, 2e-9], "one current for each"),
])
def test_garbled_sweeps_fail(vgs, current, message):
    with pytest.raises(DeviceError, match=message):
        slope_factor(vgs, current, 27.0, squares=1.0)


# ----------------------------------------------------------------------------
# Second opinions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("factor, holds", [
    (1 + GM_ID_TOLERANCE * 0.98, True), (1 + GM_ID_TOLERANCE * 1.02, False),
    (1 - GM_ID_TOLERANCE * 0.98, True), (1 - GM_ID_TOLERANCE * 1.02, False),
    (2.0, False), (0.5, False),
])
def test_gm_id_opinion_just_past_its_limit(factor, holds):
    n, current = 1.4, 1e-9
    gm = factor * current / (n * UT27)
    assert gm_id_opinion(gm, current, n, 27.0).holds is holds


@pytest.mark.parametrize("factor, holds", [
    (1 + GMB_N_TOLERANCE * 0.98, True), (1 + GMB_N_TOLERANCE * 1.02, False),
    (1 - GMB_N_TOLERANCE * 0.98, True), (1 - GMB_N_TOLERANCE * 1.02, False),
])
def test_body_opinion_just_past_its_limit(factor, holds):
    assert body_opinion(factor * 0.4 * 2e-8, 2e-8, 1.4).holds is holds


def test_body_step_of_a_pure_exponential():
    forward = np.round(np.arange(-0.4, 0.2001, 0.1), 9)
    current = 1e-9 * np.exp(9.0 * forward)
    assert body_step_opinion(forward, current, 9.0).ratio == pytest.approx(1.0, rel=1e-9)

    # a model figure of twice the slope is far outside
    assert body_step_opinion(forward, current, 18.0).holds is False


def test_body_step_needs_zero_bias_inside():
    forward = np.array([0.0, 0.1, 0.2])
    with pytest.raises(DeviceError, match="zero well bias"):
        body_step_opinion(forward, 1e-9 * np.exp(9 * forward), 9.0)


def test_worst_opinion_in_both_orders():
    near = Opinion("near", 1.02, 1.0, 0.05)
    far = Opinion("far", 0.90, 1.0, 0.05)
    assert worst([near, far]) is far
    assert worst([far, near]) is far
    with pytest.raises(DeviceError):
        worst([])


def test_opinion_of_a_nan_fails():
    with pytest.raises(DeviceError, match="not finite"):
        gm_id_opinion(math.nan, 1e-9, 1.4, 27.0)


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def test_gate_at_current_between_points_and_above_a_floor():
    vgs = np.array([0.0, 0.1, 0.2, 0.3])

    # a flat floor at the bottom above the target, then a rising channel
    currents = np.array([[5e-10, 1e-10, 1e-9, 1e-8]])
    assert gate_at_current(vgs, currents, math.sqrt(1e-10 * 1e-9))[0] == pytest.approx(0.15)
    with pytest.raises(DeviceError, match="outside"):
        gate_at_current(vgs, currents, 2e-8)
    with pytest.raises(DeviceError, match="outside"):
        gate_at_current(vgs, currents, 5e-11)


def test_pair_spread_of_known_shifts():
    vgs = np.round(np.arange(0.0, 0.6001, 0.004), 9)
    shifts = np.array([0.010, -0.010, 0.004, 0.0, -0.006, 0.002])
    currents = np.array([exponential(vgs - shift, 1.5, 1e-12) for shift in shifts])
    spread = pair_spread(vgs, currents, 2.0, 1.0, 1e-9)

    # pair differences -20, 4 and -8 mV, as the gate voltage at equal current rises with the threshold
    differences = np.array([20.0, 4.0, -8.0])
    assert spread.pairs == 3
    assert spread.vth_mv == pytest.approx(np.std(differences, ddof=1), rel=1e-6)

    # relative current differences in weak inversion: 2 tanh(-dV/(2 n UT))
    relative = 200.0 * np.tanh(-differences * 1e-3 / (2 * 1.5 * UT27))
    assert spread.current_pct == pytest.approx(np.std(relative, ddof=1), rel=1e-6)


def test_pair_spread_needs_whole_pairs():
    vgs = np.linspace(0, 0.6, 10)
    with pytest.raises(DeviceError, match="whole set"):
        pair_spread(vgs, np.ones((5, 10)), 1.0, 1.0, 1e-9)


def spreads(av, sizes=((1, 0.5), (1, 2), (2, 4), (4, 8))):
    return [PairSpread(w, l, 200, av / math.sqrt(w * l), 2 * av / math.sqrt(w * l)) for w, l in sizes]


def test_pelgrom_fit_of_exact_spreads():
    assert pelgrom_fit(spreads(15.4)) == pytest.approx(15.4, rel=1e-12)
    assert pelgrom_fit(spreads(15.4), "current_pct") == pytest.approx(30.8, rel=1e-12)


def test_pelgrom_fit_weights_each_size_alike():
    # One size 10 % high moves the fit by the same amount whichever size it is:
    # A = A0 (3 + 1/1.1) / (3 + 1/1.21) for the estimator sum(x/y) / sum((x/y)^2).
    for high in range(4):
        found = spreads(10.0)
        found[high] = PairSpread(found[high].width, found[high].length, 200, found[high].vth_mv * 1.1, 1.0)
        assert pelgrom_fit(found) == pytest.approx(10.0 * (3 + 1 / 1.1) / (3 + 1 / 1.21), rel=1e-12)


def test_pelgrom_fit_needs_four_areas():
    with pytest.raises(DeviceError, match="4 areas"):
        pelgrom_fit(spreads(10.0, ((1, 0.5), (1, 2), (2, 4), (2, 4))))


def test_pelgrom_fit_refuses_a_nan():
    found = spreads(10.0)
    found[0] = PairSpread(1, 0.5, 200, math.nan, 1.0)
    with pytest.raises(DeviceError, match="not finite"):
        pelgrom_fit(found)


@pytest.mark.parametrize("factor, holds", [
    (1 + PELGROM_TOLERANCE * 0.99, True), (1 + PELGROM_TOLERANCE * 1.01, False),
    (1 - PELGROM_TOLERANCE * 0.99, True), (1 - PELGROM_TOLERANCE * 1.01, False),
])
def test_pelgrom_opinion_just_past_its_limit(factor, holds):
    # 10.89 mV um for one pfet_01v8_lvt gives 15.40 mV um for a pair
    kit = math.sqrt(2) * 10.89
    opinion = pelgrom_opinion(factor * kit, 10.89e-3, 1.0)
    assert opinion.expected == pytest.approx(15.40, abs=0.005)
    assert opinion.holds is holds
