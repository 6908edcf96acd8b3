# Tracking sampler measurement tests

import numpy as np
import pytest

from alnyx.measure import MeasureError
from alnyx.lockedge import Hold
from alnyx.sampler import (
    PlateauRead,
    RingTiming,
    bracket,
    centring,
    degrees_per_pct,
    fit_curve,
    reads_above_flip,
    scan_flip,
    settling_point,
    tap_lag_ps,
    timing_from_reads,
)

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
    found = settling_point(timing(slope=-3.0), 0.5, -2.0, 2.0, 0.0)
    assert found.detune == pytest.approx(0.5)
    assert found.offset_deg == pytest.approx(25.0)
    assert found.note == ""


def test_settling_point_passes_over_a_rising_crossing():
    print("of a lag that rises and then falls, only the falling crossing is a settling point")
    detunes = np.array([-3.0, -2.0, -1.0, 0.0, 1.0, 2.0])
    lags = np.array([-2.0, 4.0, 6.0, 5.0, 3.0, 1.0])
    hump = RingTiming(detunes, lags, 10.0 * detunes)
    found = settling_point(hump, 2.0, -3.5, 2.5, -0.5)
    assert found.detune == pytest.approx(1.5)
    assert found.offset_deg == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        settling_point(timing(slope=3.0), 3.5, -2.0, 2.0, 0.0)


def test_settling_point_other_side_and_falling_lag():
    found = settling_point(timing(slope=-3.0), 3.5, -2.0, 2.0, 0.0)
    assert found.detune == pytest.approx(-0.5)
    assert found.offset_deg == pytest.approx(-25.0)


def test_settling_point_beyond_the_edge_is_flagged():
    found = settling_point(timing(slope=-3.0), 2.0 - 3.0 * 2.5, -2.0, 2.0, 0.0)
    assert found.detune == pytest.approx(2.5)
    assert "extrapolated" in found.note and "beyond the lock edge" in found.note


def test_degrees_per_pct():
    assert degrees_per_pct(timing(phase_slope=-40.0)) == pytest.approx(-40.0)


def test_ring_timing_needs_rising_points():
    with pytest.raises(MeasureError):
        RingTiming(np.array([0.0, 1.0]), np.array([1.0, 2.0]), np.array([0.0, 1.0]))
    with pytest.raises(MeasureError):
        RingTiming(np.array([0.0, 1.0, 0.5]), np.array([1.0, 2.0, 3.0]), np.array([0.0, 1.0, 2.0]))


# Readings of recorded runs

def read(detune, locked=True, lag=None, phase=0.0, sample=None):
    return PlateauRead(detune, Hold(locked, phase, 0.0, 5), lag, sample)


def test_timing_from_reads_averages_repeats_and_skips_unlocked():
    print("repeated detunes average, unlocked plateaus and plateaus without a lag drop out")
    reads = [read(-1.0, lag=4.0, phase=350.0), read(0.0, lag=2.0, phase=10.0), read(0.0, lag=3.0, phase=20.0),
             read(1.0, lag=0.0, phase=30.0), read(2.0, locked=False, lag=9.0), read(1.5)]
    found = timing_from_reads(reads)
    assert list(found.detunes) == [-1.0, 0.0, 1.0]
    assert list(found.lags_ps) == pytest.approx([4.0, 2.5, 0.0])
    assert np.diff(found.phases_deg) == pytest.approx([25.0, 15.0], abs=1e-6)
    with pytest.raises(MeasureError):
        timing_from_reads(reads[:2])


def test_bracket_both_orders_and_none():
    print("the first change of majority gives the pair of detunes around it, in either sense")
    reads = [read(-0.3, sample=0.0), read(-0.2, locked=False, sample=1.0), read(-0.1, sample=0.33),
             read(0.0, sample=0.67), read(0.1, sample=1.0)]
    assert bracket(reads, "sample") == (-0.1, 0.0)
    flipped = [read(r.detune, r.hold.locked, sample=1.0 - r.sample) for r in reads]
    assert bracket(flipped, "sample") == (-0.1, 0.0)
    assert bracket([read(0.0, sample=1.0), read(0.1, sample=0.9)], "sample") is None
    assert bracket([read(0.0), read(0.1)], "sample") is None


def test_bracket_by_direction_and_nearest():
    print("a change in the asked direction nearest the given detune is taken")
    levels = [0.0, 1.0, 1.0, 0.0, 0.0, 1.0]
    reads = [read(d, sample=v) for d, v in zip([-2.0, -1.0, 0.0, 1.0, 2.0, 3.0], levels)]
    assert bracket(reads, "sample", rising=False) == (0.0, 1.0)
    assert bracket(reads, "sample", rising=True) == (-2.0, -1.0)
    assert bracket(reads, "sample", rising=True, near=2.4) == (2.0, 3.0)
    assert bracket(reads, "sample", near=0.6) == (0.0, 1.0)


def test_scan_flip_phase_and_lost_lock():
    print("the flip's phase is interpolated across the wrap, and a slipping plateau fails")
    reads = [read(-0.2, phase=350.0, sample=0.0), read(-0.1, phase=356.0, sample=0.0),
             read(0.0, phase=4.0, sample=1.0), read(0.1, phase=12.0, sample=1.0)]
    detune, phase = scan_flip(reads, "scan")
    assert detune == pytest.approx(-0.05)
    assert phase == pytest.approx(0.0, abs=1e-9)
    reads[1] = read(-0.1, locked=False, phase=float("nan"), sample=0.0)
    with pytest.raises(MeasureError):
        scan_flip(reads, "scan")


FAKE_SETUP = type("FakeSetup", (), {"mid_code": 128})()


def line_timing():
    detunes = np.array([-3.0, -1.0, 1.0, 3.0])
    return RingTiming(detunes, 2.0 - 1.5 * detunes, 10.0 * detunes)


def test_centring_moves_the_code_to_the_centre(monkeypatch):
    print("centring closes on the code whose in-situ flip lies at the centre, with the flop curve off either way")
    import alnyx.sampler as sampler

    flop = fit_curve([0, 128, 255], [-25.6, 0.0, 25.4])
    timing = line_timing()
    centre = -0.5
    for bias in (0.9, -1.3):
        runs = []
        held = []

        def track_scan(setup, curve, vctrl, detunes, code, name, approach=None):
            runs.append(code)
            held.append(len(detunes))
            flip = (2.0 - flop.flip(code) - bias) / 1.5
            return [read(d, phase=10.0 * d, sample=float(d < flip)) for d in detunes]

        monkeypatch.setattr(sampler, "track_scan", track_scan)
        guess = flop.code_for(timing.lag_at(centre), 255)
        code, detune, offset, rising, gap = centring(FAKE_SETUP, None, 0.85, centre, 4.0, timing, flop, guess,
                                                     lambda text: None)
        best = min(range(256), key=lambda c: abs((2.0 - flop.flip(c) - bias) / 1.5 - centre))
        assert abs(code - best) <= 1
        assert abs(offset) <= 10.0 * flop.step_ps / 1.5 + 1e-9
        assert not rising
        assert gap == pytest.approx(0.1)
        assert runs[0] == guess and len(runs) <= 5
        assert held[0] == 7 and all(count == 5 for count in held[1:])


def test_centring_with_no_flip_fails(monkeypatch):
    print("a sampler that reads high everywhere near the centre fails")
    import alnyx.sampler as sampler

    monkeypatch.setattr(sampler, "track_scan", lambda *args, **kwargs: [read(d, sample=1.0) for d in args[3]])
    flop = fit_curve([0, 128, 255], [-25.6, 0.0, 25.4])
    with pytest.raises(MeasureError):
        centring(FAKE_SETUP, None, 0.85, 0.0, 4.0, line_timing(), flop, 128, lambda text: None)


def test_scan_flip_interpolates_the_share():
    print("a share of one half is the flip, otherwise the share is interpolated to one half")
    reads = [read(-0.2, phase=10.0, sample=0.0), read(-0.1, phase=20.0, sample=0.5), read(0.0, phase=30.0, sample=1.0)]
    assert scan_flip(reads, "scan") == pytest.approx((-0.1, 20.0))
    reads = [read(-0.2, phase=10.0, sample=1.0), read(-0.1, phase=20.0, sample=0.67), read(0.0, phase=30.0, sample=0.0)]
    detune, phase = scan_flip(reads, "scan")
    assert detune == pytest.approx(-0.1 + 0.1 * 0.17 / 0.67)
    assert phase == pytest.approx(20.0 + 10.0 * 0.17 / 0.67)
    with pytest.raises(MeasureError):
        scan_flip([read(0.0, sample=1.0), read(0.1, sample=0.67)], "scan")


def test_local_slopes_around_a_hump():
    print("the local slopes come from the two points around the detune, on either side of a hump")
    detunes = np.array([-3.0, -2.0, -1.0, 0.0, 1.0])
    hump = RingTiming(detunes, np.array([0.0, 4.0, 6.0, 5.0, 3.0]), 10.0 * detunes + 5.0 * detunes ** 2)
    assert hump.local_slopes(-0.5) == pytest.approx((-1.0, 10.0 - 5.0))
    assert hump.local_slopes(-2.5) == pytest.approx((4.0, 10.0 - 25.0))
    assert hump.local_slopes(5.0) == pytest.approx((-2.0, 15.0))


def test_flop_flips_refines_only_the_codes_asked(monkeypatch, tmp_path):
    print("the coarse ramps give every code, the fine ramps only the codes asked")
    import alnyx.sampler as sampler

    netlist = tmp_path / "bbpd.spice"
    netlist.write_text(".subckt bbpd CKA CKB DIN TRIM0 TRIM1 Q QB VDD VSS\n.ends bbpd\n")
    truth = {0: -10.3, 2: 0.6, 3: 9.9}
    decks = []

    def flop_ramp_run(corner, netlist, folder, bench, name, ramps, ring_hz):
        decks.append(sorted(ramp.name for ramp in ramps))
        found = {}
        for ramp in ramps:
            step = ramp.step_ps
            index = int(np.floor((ramp.start_ps - truth[ramp.code]) / step))
            lag = ramp.start_ps - (index + 0.5) * step
            found[ramp.name] = (lag, lag, 1)
        return found, 1.0

    monkeypatch.setattr(sampler, "flop_ramp_run", flop_ramp_run)
    flips, cpu = sampler.flop_flips(None, netlist, tmp_path, 400e6, [0, 2, 3], fine_codes=[2])
    assert decks == [["c0", "c2", "c3"], ["e2", "l2"]]
    assert flips[2] == pytest.approx(0.6, abs=0.25)
    assert flips[0] == pytest.approx(-10.3, abs=4.0) and flips[3] == pytest.approx(9.9, abs=4.0)
    assert cpu == 2.0
    with pytest.raises(MeasureError):
        sampler.flop_flips(None, netlist, tmp_path, 400e6, [0, 4])


def test_reads_above_flip_both_senses_and_empty():
    print("a side that reads the above-flip level throughout holds no settling point, any other read leaves one possible")
    high = [read(-1.2 * k, sample=1.0) for k in range(1, 5)] + [read(-6.0, locked=False, phase=float("nan"))]
    assert reads_above_flip(high, rising=True)
    assert not reads_above_flip(high, rising=False)
    mixed = high[:2] + [read(-3.6, sample=0.33)] + high[3:]
    assert not reads_above_flip(mixed, rising=True)
    low = [read(-1.2 * k, sample=0.0) for k in range(1, 4)]
    assert reads_above_flip(low, rising=False)
    assert not reads_above_flip([read(-6.0, locked=False, phase=float("nan"))], rising=True)
    assert not reads_above_flip([], rising=True)
