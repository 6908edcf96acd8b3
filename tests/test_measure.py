"""Edge, phase, power and lock measurements on synthetic waves."""

import numpy as np
import pytest

from alnyx.measure import (
    MeasureError,
    average_power,
    circular_mean_degrees,
    crossings,
    edge_phase_degrees,
    edges_per_period,
    frequency,
    last_excursion,
    lock_decision,
    wrap_degrees,
)

F_IN = 1.6e9
T_IN = 1 / F_IN


def sine(frequency_hz, delay, stop=20e-9, points=20001):
    t = np.linspace(0, stop, points)
    return t, np.sin(2 * np.pi * frequency_hz * (t - delay))


def test_rising_and_falling_crossings_of_a_delayed_sine():
    t, v = sine(1e9, delay=0.1e-9)
    rise = crossings(t, v, edge="rise")
    fall = crossings(t, v, edge="fall")
    assert np.allclose(rise[:3], [0.1e-9, 1.1e-9, 2.1e-9], atol=1e-13)
    assert np.allclose(fall[:3], [0.6e-9, 1.6e-9, 2.6e-9], atol=1e-13)


def test_hysteresis_rejects_ringing():
    t = np.linspace(0, 4, 4001)
    v = np.where(t < 1, -1.0, 1.0) + 0.2 * np.sin(2 * np.pi * 40 * t) * (t > 1) * np.exp(-(t - 1) * 5)
    assert crossings(t, v, hysteresis=0.5).size == 1
    assert crossings(t, v - 0.95, hysteresis=0.0).size > 1


def test_crossing_level_moves_the_edge():
    t = np.linspace(0, 1, 1001)
    assert crossings(t, t, level=0.25)[0] == pytest.approx(0.25)
    assert crossings(t, t, level=0.75)[0] == pytest.approx(0.75)


def test_frequency_tells_a_factor_of_two():
    t, v = sine(400e6, delay=0)
    assert frequency(crossings(t, v)) == pytest.approx(400e6, rel=1e-4)
    t, v = sine(800e6, delay=0)
    assert frequency(crossings(t, v)) == pytest.approx(800e6, rel=1e-4)
    with pytest.raises(MeasureError):
        frequency([1e-9])


@pytest.mark.parametrize("skew_deg", [30.0, 330.0, 90.0])
def test_edge_phase_of_a_known_skew(skew_deg):
    reference = np.arange(0, 40) * T_IN
    edges = reference[::4][1:-1] + skew_deg / 360 * T_IN
    _, phases = edge_phase_degrees(reference, edges)
    assert np.allclose(phases, skew_deg)


def test_edge_phase_sign_follows_the_order():
    reference = np.arange(0, 40) * T_IN
    late = reference[8:30:4] + 0.1 * T_IN
    early = reference[8:30:4] - 0.1 * T_IN
    assert circular_mean_degrees(edge_phase_degrees(reference, late)[1]) == pytest.approx(36.0)
    assert circular_mean_degrees(edge_phase_degrees(reference, early)[1]) == pytest.approx(-36.0)


def test_wrap_and_circular_mean_across_zero():
    assert np.allclose(wrap_degrees([190, -190, 45]), [-170, 170, 45])
    assert circular_mean_degrees([355, 5]) == pytest.approx(0.0, abs=1e-9)
    assert circular_mean_degrees([170, 190]) == pytest.approx(180.0) or circular_mean_degrees(
        [170, 190]
    ) == pytest.approx(-180.0)


def test_edges_per_period_finds_a_slip():
    reference = np.arange(0, 41) * T_IN + 0.01 * T_IN
    ring = np.arange(0, 10) * 4 * T_IN + 0.2 * T_IN
    assert np.all(edges_per_period(reference, ring) == 4)
    slipped = ring.copy()
    slipped[5:] += T_IN
    counts = edges_per_period(reference, slipped)
    assert counts.tolist().count(5) == 1
    assert np.all(np.isin(counts, [4, 5]))


def test_average_power_sign_and_scale():
    t = np.linspace(0, 1e-6, 101)
    drawn = np.full_like(t, -1e-3)
    assert average_power(t, drawn, 1.8) == pytest.approx(1.8e-3)
    assert average_power(t, 2 * drawn, 1.8) == pytest.approx(3.6e-3)
    assert average_power(t, -drawn, 1.8) == pytest.approx(-1.8e-3)
    with pytest.raises(MeasureError):
        average_power(t, drawn, 1.8, start=2e-6)


def locked_run(stop=1.2e-6, phase_deg=20.0, tau=50e-9, start_error=45.0, vctrl_slope=0.0):
    """Synthetic locked loop: phase error decays from start_error with tau."""
    inputs = np.arange(0, int(stop / T_IN) + 2) * T_IN
    ring_index = np.arange(0, inputs.size // 4 - 1)
    base = inputs[ring_index * 4]
    error = start_error * np.exp(-base / tau)
    ring = base + (phase_deg + error) / 360 * T_IN
    phases = [ring + number * T_IN / 2 for number in range(8)]
    vctrl_t = np.linspace(0, stop, 2001)
    vctrl = 0.9 + 2e-4 * np.sign(np.sin(2 * np.pi * 5e6 * vctrl_t)) + vctrl_slope * vctrl_t
    sampler = np.arange(0, stop, 100e-9) + 37e-9
    return inputs, ring, phases, vctrl_t, vctrl, sampler, stop


def test_lock_decision_accepts_a_settled_loop():
    result = lock_decision(*locked_run())
    assert result.locked, result.reasons
    assert result.phase_mean_deg == pytest.approx(20.0, abs=0.1)
    assert result.bad_counts == 0


def test_settling_time_of_a_known_decay():
    expected = 50e-9 * np.log(45 / 10)
    result = lock_decision(*locked_run(tau=50e-9))
    assert result.settling_s == pytest.approx(expected, abs=3 * T_IN * 4 / 2)
    slow = lock_decision(*locked_run(tau=100e-9))
    assert slow.settling_s == pytest.approx(2 * expected, abs=3 * T_IN * 4 / 2)


def test_lock_decision_rejects_a_drifting_phase():
    inputs, ring, phases, vctrl_t, vctrl, sampler, stop = locked_run()
    drift = ring + np.clip(ring - (stop - 300e-9), 0, None) / 300e-9 * (30 / 360) * T_IN
    result = lock_decision(inputs, drift, phases, vctrl_t, vctrl, sampler, stop)
    assert not result.locked
    assert result.phase_spread_deg > 10


@pytest.mark.parametrize("early", [True, False])
def test_phase_spread_is_the_worst_in_either_order(early):
    inputs, ring, phases, vctrl_t, vctrl, sampler, stop = locked_run()
    held = np.flatnonzero(ring > stop - 300e-9)
    bumped = ring.copy()
    small, large = (held[2], held[-3]) if early else (held[-3], held[2])
    bumped[small] += 4 / 360 * T_IN
    bumped[large] += 12 / 360 * T_IN
    result = lock_decision(inputs, bumped, phases, vctrl_t, vctrl, sampler, stop)
    assert result.phase_spread_deg == pytest.approx(12.0, abs=0.3)
    assert not result.locked


def test_lock_decision_rejects_a_slipping_phase_output():
    inputs, ring, phases, vctrl_t, vctrl, sampler, stop = locked_run()
    phases[3] = phases[3].copy()
    phases[3][-20:] += T_IN
    result = lock_decision(inputs, ring, phases, vctrl_t, vctrl, sampler, stop)
    assert not result.locked
    assert any("PH3" in reason for reason in result.reasons)


def test_lock_decision_rejects_a_slewing_pump():
    slewing = locked_run(vctrl_slope=1e4)
    result = lock_decision(*slewing)
    assert not result.locked
    inputs, ring, phases, vctrl_t, vctrl, _, stop = locked_run()
    quiet = lock_decision(inputs, ring, phases, vctrl_t, vctrl, np.array([10e-9]), stop)
    assert not quiet.locked
    assert any("sampler toggled" in reason for reason in quiet.reasons)


def test_lock_decision_needs_edges_in_the_window():
    inputs, ring, phases, vctrl_t, vctrl, sampler, stop = locked_run()
    with pytest.raises(MeasureError):
        lock_decision(inputs, ring[:10], phases, vctrl_t, vctrl, sampler, stop)


def test_last_excursion_of_a_settling_ramp():
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t < 0.6e-6, 1.0 - t / 0.6e-6 * 0.01, 0.99)
    assert last_excursion(t, v, 0.9899, 0.9901) == pytest.approx(0.594e-6, abs=2e-9)
    assert last_excursion(t, v, 0.98, 1.01) == 0.0
    assert last_excursion(t, -v, -0.9901, -0.9899) == pytest.approx(0.594e-6, abs=2e-9)
