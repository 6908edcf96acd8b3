"""Band coverage, overlap, gain and ripple fits on known curves."""

import numpy as np
import pytest

from alnyx.measure import MeasureError
from alnyx.tuning import (
    band_overlap_pct,
    band_ranges,
    coverage,
    delay_under_ripple,
    gain_at,
    settled_frequency,
    supply_sensitivity,
)

POINTS = np.linspace(0.6, 1.3, 15)


def linear_bands(centres, gain=-100e6):
    """Bands that fall linearly with VCTRL around their centre at 0.95 V."""
    return np.array([centre + gain * (POINTS - 0.95) for centre in centres])


def test_coverage_is_the_outer_span():
    table = linear_bands([300e6, 400e6])
    table[0, -1] = np.nan
    low, high = coverage(table)
    assert low == pytest.approx(300e6 + -100e6 * (1.25 - 0.95))
    assert high == pytest.approx(400e6 + 35e6)
    with pytest.raises(MeasureError):
        coverage(np.full((2, 3), np.nan))


def test_overlap_of_known_bands():
    # Each band spans 70 MHz; centres 60 MHz apart share 10 MHz
    table = linear_bands([300e6, 360e6, 420e6])
    ranges = band_ranges(table)
    assert ranges[0] == pytest.approx((265e6, 335e6))
    expected = 100 * 10e6 / 330e6
    assert band_overlap_pct(table, 300e6, 400e6) == pytest.approx(min(expected, 100 * 10e6 / 390e6))


def test_overlap_picks_the_worst_pair_in_either_order():
    wide = linear_bands([300e6, 350e6, 420e6])
    narrow = linear_bands([300e6, 370e6, 420e6])
    worst_first = band_overlap_pct(np.vstack([narrow[:2], wide[2:]]), 250e6, 450e6)
    worst_last = band_overlap_pct(np.vstack([wide[:2], narrow[2:]]), 250e6, 450e6)
    assert worst_first == pytest.approx(100 * 0 / 335e6, abs=1e-9)
    assert worst_last == pytest.approx(100 * 0 / 385e6, abs=1e-9)
    shuffled = np.vstack([narrow[2:], narrow[:2]])
    assert band_overlap_pct(shuffled, 250e6, 450e6) == pytest.approx(worst_first, abs=1e-9)


def test_wide_bands_that_meet_above_the_range():
    # Bands of 500 MHz that overlap by 400 MHz meet at 450 MHz, above 300..400
    wide = np.array([[500e6, 200e6], [600e6, 300e6], [700e6, 400e6]])
    assert band_overlap_pct(wide, 300e6, 400e6) == pytest.approx(100 * 200e6 / 400e6)
    assert band_overlap_pct(wide[::-1], 300e6, 400e6) == pytest.approx(100 * 200e6 / 400e6)


def test_gap_gives_a_negative_overlap():
    table = linear_bands([300e6, 400e6])
    assert band_overlap_pct(table, 250e6, 450e6) == pytest.approx(100 * (335e6 - 365e6) / 350e6)


def test_overlap_needs_bands_that_meet_in_range():
    with pytest.raises(MeasureError):
        band_overlap_pct(linear_bands([300e6, 360e6]), 500e6, 600e6)
    with pytest.raises(MeasureError):
        band_overlap_pct(linear_bands([300e6]), 250e6, 450e6)


def test_gain_sign_and_scale():
    assert gain_at(POINTS, linear_bands([400e6])[0], 0.95) == pytest.approx(-100e6)
    assert gain_at(POINTS, linear_bands([400e6], gain=-200e6)[0], 0.95) == pytest.approx(-200e6)
    assert gain_at(POINTS, linear_bands([400e6], gain=50e6)[0], 0.95) == pytest.approx(50e6)


def test_gain_from_two_points_is_their_chord():
    points = np.array([0.6, 0.85, 1.1])
    curve = np.array([600e6, 400e6, np.nan])
    assert gain_at(points, curve, 0.85) == pytest.approx(-800e6)
    assert np.isnan(gain_at(points, np.array([600e6, np.nan, np.nan]), 0.85))


def settling_edges(final, stop, error=0.02, decay=2e-9, start=1e-9):
    """Rising edges of a ring that starts fast by error and settles to final."""
    t = np.linspace(0, stop, 400001)
    rate = final * (1 + error * np.exp(-t / decay))
    phase = np.concatenate([[0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(t))])
    index = np.flatnonzero(np.diff(np.floor(phase + final * start)) > 0)
    return t[index]


@pytest.mark.parametrize("final", [400e6, 1.1e9])
def test_settled_frequency_skips_the_kick(final):
    edges = settling_edges(final, 30e-9)
    value, ceiling = settled_frequency(edges, 12e-9, 30e-9)
    assert ceiling is None
    assert value == pytest.approx(final, rel=5e-4)
    early, _ = settled_frequency(edges, 0.0, 30e-9)
    assert early > value


def test_settled_frequency_of_a_slow_ring_gives_a_true_ceiling():
    # 180 MHz shows one edge in a 7 ns window at most, 300 MHz at least two
    for offset in np.linspace(0, 5.5e-9, 12):
        slow = offset + np.arange(10) / 180e6
        value, ceiling = settled_frequency(slow, 5e-9, 12e-9)
        if value is None:
            assert ceiling == pytest.approx(2 / 7e-9)
            assert 180e6 < ceiling
        fast = offset + np.arange(10) / 300e6
        value, ceiling = settled_frequency(fast, 5e-9, 12e-9)
        assert ceiling is None and value == pytest.approx(300e6)


def test_settled_frequency_of_a_stopped_ring():
    value, ceiling = settled_frequency(np.array([]), 5e-9, 12e-9)
    assert value is None and ceiling == pytest.approx(2 / 7e-9)


def test_settled_frequency_rejects_bad_input():
    with pytest.raises(MeasureError):
        settled_frequency(np.array([3e-9, 2e-9, 9e-9, 11e-9]), 1e-9, 12e-9)
    with pytest.raises(MeasureError):
        settled_frequency(np.arange(5) * 2.5e-9, 12e-9, 5e-9)


def edges_under_ripple(deviation, ripple=10e6, centre=400e6, stop=300e-9):
    """Edges of a ring whose frequency swings by deviation at the ripple rate."""
    t = np.linspace(0, stop, 600001)
    phase = centre * t + deviation / (2 * np.pi * ripple) * (1 - np.cos(2 * np.pi * ripple * t))
    index = np.flatnonzero(np.diff(np.floor(phase)) > 0)
    return t[index]


@pytest.mark.parametrize("deviation", [0.2e6, 0.4e6])
def test_supply_sensitivity_of_a_known_deviation(deviation):
    sensitivity = supply_sensitivity(edges_under_ripple(deviation), 10e6, 0.02)
    assert sensitivity == pytest.approx(deviation / 0.02, rel=0.05)


def test_supply_sensitivity_needs_edges():
    with pytest.raises(MeasureError):
        supply_sensitivity(np.arange(5) * 2.5e-9, 10e6, 0.02)


def buffered_edges(delay, slope, amplitude=0.02, ripple=10e6, phase=0.3, count=80):
    """Ring edges at 400 MHz and buffer edges delayed by delay plus slope times the ripple."""
    inputs = 5e-9 + np.arange(count) / 400e6
    outputs = inputs + delay + slope * amplitude * np.sin(2 * np.pi * ripple * inputs + phase)
    return inputs, outputs


@pytest.mark.parametrize("delay, slope", [(200e-12, 150e-12), (440e-12, 750e-12), (300e-12, -300e-12)])
def test_delay_under_ripple_of_a_known_buffer(delay, slope):
    mean, deviation = delay_under_ripple(*buffered_edges(delay, slope), 10e6, 0.02)
    assert mean == pytest.approx(delay, rel=1e-3)
    assert deviation == pytest.approx(abs(slope), rel=1e-3)


def test_delay_under_ripple_scales_with_the_ripple_amplitude():
    inputs, outputs = buffered_edges(300e-12, 150e-12)
    _, deviation = delay_under_ripple(inputs, outputs, 10e6, 0.04)
    assert deviation == pytest.approx(75e-12, rel=1e-3)


def test_delay_under_ripple_pairs_each_edge_with_its_own_output():
    # Outputs that lead the next input by 100 ps still belong to the input before them
    inputs, outputs = buffered_edges(2.4e-9, 0.0)
    mean, deviation = delay_under_ripple(inputs, outputs, 10e6, 0.02)
    assert mean == pytest.approx(2.4e-9, rel=1e-6)
    assert deviation == pytest.approx(0.0, abs=1e-15)


def test_delay_under_ripple_rejects_missing_or_garbled_edges():
    inputs, outputs = buffered_edges(300e-12, 150e-12)
    with pytest.raises(MeasureError):
        delay_under_ripple(inputs, outputs[::2], 10e6, 0.02)
    with pytest.raises(MeasureError):
        delay_under_ripple(inputs[:10], outputs[:10], 10e6, 0.02)
    with pytest.raises(MeasureError):
        delay_under_ripple(inputs[::-1], outputs, 10e6, 0.02)
    with pytest.raises(MeasureError):
        delay_under_ripple(inputs, np.array([]), 10e6, 0.02)
    with pytest.raises(MeasureError):
        delay_under_ripple(inputs, outputs, 10e6, 0.0)
