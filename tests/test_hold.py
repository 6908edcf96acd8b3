import numpy as np
import pytest

from alnyx.hold import drift_pct, worst_drift
from alnyx.measure import MeasureError


def test_worst_drift_of_a_steady_leak_in_both_directions():
    print("a leak of 2 uV/us drifts 20 uV over 10 us, with its sign")
    t = np.linspace(0.0, 25e-6, 2501)
    for sign in (1.0, -1.0):
        change, _ = worst_drift(t, 0.85 + sign * 2.0 * t, 2e-6)
        assert change == pytest.approx(sign * 20e-6, rel=1e-6)


def test_worst_drift_finds_the_fastest_span():
    print("a leak that speeds up after 15 us is worst in the last 10 us, taken either way")
    t = np.linspace(0.0, 25e-6, 2501)
    slope = np.where(t < 15e-6, 1.0, 4.0)
    v = 0.85 + np.concatenate([[0.0], np.cumsum(slope[1:] * np.diff(t))])
    change, start = worst_drift(t, v, 2e-6)
    assert change == pytest.approx(40e-6, rel=1e-3)
    assert start == pytest.approx(15e-6, abs=1e-8)
    change, _ = worst_drift(t, 2 * 0.85 - v, 2e-6)
    assert change == pytest.approx(-40e-6, rel=1e-3)


def test_worst_drift_needs_a_whole_window():
    print("a record shorter than 10 us after the settling time, or with a NaN, fails")
    t = np.linspace(0.0, 11e-6, 101)
    with pytest.raises(MeasureError):
        worst_drift(t, np.full_like(t, 0.85), 2e-6)
    t = np.linspace(0.0, 25e-6, 101)
    v = np.full_like(t, 0.85)
    v[40] = np.nan
    with pytest.raises(MeasureError):
        worst_drift(t, v, 2e-6)


def test_drift_pct_of_a_known_gain():
    print("1 mV at 1 GHz/V on a 400 MHz ring is 0.25%, and a missing gain fails")
    assert drift_pct(1e-3, 1e9, 400e6) == pytest.approx(0.25)
    assert drift_pct(1e-3, -1e9, 400e6) == pytest.approx(-0.25)
    with pytest.raises(MeasureError):
        drift_pct(1e-3, 0.0, 400e6)
    with pytest.raises(MeasureError):
        drift_pct(1e-3, float("nan"), 400e6)
