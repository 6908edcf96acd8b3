# Tracking sampler measurement tests

import numpy as np
import pytest

from alnyx.measure import MeasureError
from alnyx.sampler import RingTiming, degrees_per_pct, fit_curve, settling_point, tap_lag_ps

PERIOD = 2.5e-9
VDD = 1.8


def square(t, rise, period=PERIOD, edge=50e-12):
    """A 50% square wave of VDD whose rising edges lie at rise + k period, with linear edges."""
    phase = np.mod(t - rise + edge / 2, period)
    high = np.clip(phase / edge, 0, 1) * (phase < period / 2)
    fall = np.clip((period / 2 + edge - phase) / edge, 0, 1) * (phase >= period / 2)
    return VDD * (high + fall)


def taps(lag_ps, cycles=8, step=1e-12):
    t = np.arange(0, cycles * PERIOD, step)
    return {
        "time": t,
        "v(tap7)": square(t, 0.3e-9),
        "v(tap0)": square(t, 0.3e-9 + PERIOD / 8 + lag_ps * 1e-12),
        "v(tap1)": square(t, 0.3e-9 + PERIOD / 4),
    }


def test_tap_lag_known_skew_both_signs():
    assert tap_lag_ps(taps(7.0), VDD, 1e-9, 20e-9) == pytest.approx(7.0, abs=0.05)
    assert tap_lag_ps(taps(-12.0), VDD, 1e-9, 20e-9) == pytest.approx(-12.0, abs=0.05)


def test_tap_lag_swapped_clocks_give_no_pairs():
    table = taps(3.0)
    table["v(tap7)"], table["v(tap1)"] = table["v(tap1)"], table["v(tap7)"]
    with pytest.raises(MeasureError):
        tap_lag_ps(table, VDD, 1e-9, 20e-9)


def test_tap_lag_flat_input_fails():
    table = taps(0.0)
    table["v(tap0)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        tap_lag_ps(table, VDD, 1e-9, 20e-9)


def test_fit_curve_step_and_range():
    codes = [0, 64, 128, 192, 255]
    flips = [-30.0 + 0.25 * c for c in codes]
    curve = fit_curve(codes, flips)
    assert curve.step_ps == pytest.approx(0.25)
    assert curve.range_ps == pytest.approx(63.75)
    assert curve.code_for(-30.0 + 0.25 * 100, 255) == 100
    assert curve.code_for(500.0, 255) == 255


def test_fit_curve_falling_step():
    curve = fit_curve([0, 128, 255], [20.0, 0.0, -20.0])
    assert curve.step_ps < 0
    assert curve.code_for(0.0, 255) == 128


def test_fit_curve_rejects_non_monotonic_and_garbled():
    with pytest.raises(MeasureError):
        fit_curve([0, 64, 128, 192], [0.0, 16.0, 14.0, 30.0])
    with pytest.raises(MeasureError):
        fit_curve([0, 64], [0.0, float("nan")])
    with pytest.raises(MeasureError):
        fit_curve([64, 0], [1.0, 2.0])
    with pytest.raises(MeasureError):
        fit_curve([0], [1.0])


def timing(slope=3.0, lag0=2.0, phase_slope=50.0):
    detunes = np.array([-1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5])
    return RingTiming(detunes, lag0 + slope * detunes, 100.0 + phase_slope * detunes)


def test_settling_point_known_answer():
    found = settling_point(timing(), 3.5, -2.0, 2.0, 0.0)
    assert found.detune == pytest.approx(0.5)
    assert found.offset_deg == pytest.approx(25.0)
    assert found.note == ""


def test_settling_point_other_side_and_falling_lag():
    found = settling_point(timing(slope=-3.0), 3.5, -2.0, 2.0, 0.0)
    assert found.detune == pytest.approx(-0.5)
    assert found.offset_deg == pytest.approx(-25.0)


def test_settling_point_beyond_the_edge_is_flagged():
    found = settling_point(timing(), 2.0 + 3.0 * 2.5, -2.0, 2.0, 0.0)
    assert found.detune == pytest.approx(2.5)
    assert "extrapolated" in found.note and "beyond the lock edge" in found.note


def test_degrees_per_pct():
    assert degrees_per_pct(timing(phase_slope=-40.0)) == pytest.approx(-40.0)


def test_ring_timing_needs_rising_points():
    with pytest.raises(MeasureError):
        RingTiming(np.array([0.0, 1.0]), np.array([1.0, 2.0]), np.array([0.0, 1.0]))
    with pytest.raises(MeasureError):
        RingTiming(np.array([0.0, 1.0, 0.5]), np.array([1.0, 2.0, 3.0]), np.array([0.0, 1.0, 2.0]))
