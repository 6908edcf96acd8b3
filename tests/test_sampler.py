"""Tests of the injection phase detector's measurements."""

from pathlib import Path

import numpy as np
import pytest

from alnyx.measure import MeasureError
from alnyx.sampler import (
    Decision,
    adler_fit,
    decision,
    detector_nets,
    flip_point,
    held_reads,
    ramp_aperture,
    settling_time,
    slope_at,
)


def adler_points(centre, half, phase0, fractions):
    detunes = [centre + half * f for f in fractions]
    phases = [phase0 + np.degrees(np.arcsin(f)) for f in fractions]
    return detunes, phases


def test_adler_fit_known_curve():
    print("an Adler curve through four plateaus gives back its centre, half width and phase")
    detunes, phases = adler_points(-0.9, 4.5, -95.0, [-0.8, -0.3, 0.25, 0.7])
    fit = adler_fit(detunes, phases)
    assert fit.centre == pytest.approx(-0.9, abs=0.02)
    assert fit.half == pytest.approx(4.5, rel=0.01)
    assert fit.phase0 == pytest.approx(-95.0, abs=0.5)
    assert fit.offset_deg(-0.9 + 4.5 * 0.5) == pytest.approx(30.0, abs=0.5)
    assert fit.offset_deg(-0.9 - 4.5 * 0.5) == pytest.approx(-30.0, abs=0.5)


def test_adler_fit_across_the_wrap_and_in_any_order():
    print("phases that cross 180 degrees and points given out of order fit the same curve")
    detunes, phases = adler_points(1.0, 2.0, 170.0, [0.6, -0.7, 0.1, -0.2])
    fit = adler_fit(detunes, [((p + 180) % 360) - 180 for p in phases])
    assert fit.centre == pytest.approx(1.0, abs=0.02)
    assert fit.half == pytest.approx(2.0, rel=0.01)


def test_adler_fit_refuses_too_few_points_and_an_offset_outside():
    print("two plateaus do not fit, and a detune beyond the fitted range has no offset")
    with pytest.raises(MeasureError):
        adler_fit([0.0, 1.0], [0.0, 10.0])
    with pytest.raises(MeasureError):
        adler_fit([0.0, 0.0, 1.0], [0.0, 1.0, 10.0])
    detunes, phases = adler_points(0.0, 3.0, 0.0, [-0.6, 0.0, 0.6])
    fit = adler_fit(detunes, phases)
    with pytest.raises(MeasureError):
        fit.offset_deg(3.5)


def test_flip_point_both_slopes():
    print("the flip lies where the timing error crosses zero, whichever way it runs")
    assert flip_point([-3.0, -1.0, 1.0], [-40.0, -10.0, 20.0]) == pytest.approx(-1.0 + 2.0 / 3.0)
    assert flip_point([1.0, -3.0, -1.0], [-20.0, 40.0, 10.0]) == pytest.approx(-1.0 + 2.0 / 3.0)
    with pytest.raises(MeasureError):
        flip_point([0.0, 1.0, 2.0], [5.0, 6.0, 7.0])
    with pytest.raises(MeasureError):
        flip_point([0.0, 1.0, 2.0], [5.0, -6.0, 7.0])


def test_slope_at_uses_the_pair_around_the_point():
    print("the gain comes from the two plateaus around the centre")
    axis = [-4.0, -2.0, 0.0, 2.0]
    errors = [-100.0, -40.0, 0.0, 20.0]
    assert slope_at(axis, errors, -1.0) == pytest.approx(20.0)
    assert slope_at(axis, errors, -3.0) == pytest.approx(30.0)
    assert slope_at(axis, errors, 5.0) == pytest.approx(10.0)


def read(blend, master, sample):
    return Decision(True, 0.0, blend, blend + 100.0, master, sample, 360.0, 360.0, 270.0, 270.0, True)


def test_ramp_aperture_between_the_levels():
    print("the aperture lies midway between the latest low decision and the earliest high one, in any order")
    timings = [-30.0, -27.5, -25.0, -22.5, -20.0, -17.5, -15.0]
    highs = [False, False, False, True, True, True, True]
    assert ramp_aperture(timings, highs) == (pytest.approx(-23.75), (-25.0, -22.5), 0)
    assert ramp_aperture(timings[::-1], highs[::-1])[0] == pytest.approx(-23.75)
    shuffled = [3, 0, 6, 1, 5, 2, 4]
    assert ramp_aperture([timings[k] for k in shuffled], [highs[k] for k in shuffled])[0] == pytest.approx(-23.75)


def test_ramp_aperture_takes_an_alternating_decision():
    print("one decision on the wrong side near the aperture is allowed, and many are not")
    timings = [-30.0, -27.5, -25.0, -22.5, -20.0, -17.5, -15.0]
    lag, beside, wrong = ramp_aperture(timings, [False, False, True, False, True, True, True])
    assert wrong == 1 and -25.0 <= lag <= -20.0
    with pytest.raises(MeasureError):
        ramp_aperture(timings, [True, False, True, False, True, False, True])


def test_ramp_aperture_refuses_one_level_and_garbled_input():
    print("a ramp that reads one level, a missing timing or unequal lengths fail")
    with pytest.raises(MeasureError):
        ramp_aperture([-10.0, -5.0, 0.0], [True, True, True])
    with pytest.raises(MeasureError):
        ramp_aperture([-10.0, -5.0, 0.0], [False, False, False])
    with pytest.raises(MeasureError):
        ramp_aperture([-10.0, np.nan, 0.0], [False, True, True])
    with pytest.raises(MeasureError):
        ramp_aperture([-10.0, 0.0], [False, True, True])


def test_settling_time_of_a_known_exponential():
    print("a 20 ns exponential settles to 1% in about 92 ns, read per period")
    t = np.linspace(0, 400e-9, 40001)
    step = 100e-9
    current = 1e-6 + np.where(t < step, 0.0, 1e-6 * (1 - np.exp(-(t - step) / 20e-9)))
    current += 0.1e-6 * np.sin(2 * np.pi * t / 2.5e-9)
    taken, final = settling_time(t, current, step, 0.01e-6, 2.5e-9)
    assert final == pytest.approx(2e-6, rel=1e-3)
    assert 85e-9 < taken < 95e-9
    taken, _ = settling_time(t, -current, step, 0.01e-6, 2.5e-9)
    assert 85e-9 < taken < 95e-9
    with pytest.raises(MeasureError):
        settling_time(t, current, 393e-9, 0.01e-6, 2.5e-9)
    with pytest.raises(MeasureError):
        settling_time(t, np.where(t < step, 0.0, 1e-6 * (1 - np.exp(-(t - step) / 200e-9))), step, 0.01e-6, 2.5e-9)


def test_detector_nets_from_the_top():
    print("the detector's instance and enable net are read from the top level")
    top = (".subckt alnyx A\nXtrack s1p s1n s2p s2n s3p s3n rxp rxn vbn tap2 VDD T0 T1 T2 T3 T4 T5 T6 T7 SAMPLE sb VDD VSS "
           "ipd\n.ends\n")
    assert detector_nets(top) == ("xtrack", "tap2")
    with pytest.raises(MeasureError):
        detector_nets(".subckt alnyx A\nXp a b bbpd\n.ends\n")


def synthetic_plateau(fin, blend_after_ps, enable_after_deg, sample_high, close_after_deg=220.0):
    """Waveforms of a locked plateau: stage 1, the clock stage, the blend, the master, the hold clock, the enable and SAMPLE."""
    period = 1.0 / fin
    ring = 4 * period
    t = np.arange(0, 40 * ring, period / 200)
    stage = np.sin(2 * np.pi * t / ring)
    clock = np.cos(2 * np.pi * t / period)
    # the clock falls through zero at a quarter input period, so the first one after stage 1's rise is at period/4
    decision = period / 4
    blend = np.sin(2 * np.pi * (t - decision - blend_after_ps * 1e-12) / ring)
    master = blend
    close = decision + close_after_deg / 360 * period
    hold = np.sin(2 * np.pi * (t - close) / ring)
    strobe = close + enable_after_deg / 360 * period
    enable = np.where(((t - strobe) % ring) < ring / 2, 1.8, 0.0)
    sample = np.full_like(t, 1.8 if sample_high else 0.0)
    table = {"time": t, "v(s1p)": stage / 2, "v(s1n)": -stage / 2, "v(x.ckp)": clock / 2, "v(x.ckn)": -clock / 2,
             "v(x.bp)": blend / 2, "v(x.bn)": -blend / 2, "v(x.mp)": master / 2, "v(x.mn)": -master / 2,
             "v(x.hckp)": hold / 2, "v(x.hckn)": -hold / 2, "v(en)": enable, "v(sample)": sample,
             "v(ckp)": np.cos(2 * np.pi * (t + 0.0) / period) / 2, "v(ckn)": -np.cos(2 * np.pi * t / period) / 2}
    return table, (0.0, t[-1])


def test_decision_timing_on_known_waveforms():
    print("the blend timing, hold close, enable placement and SAMPLE share come out of synthetic waveforms")
    fin = 1.6e9
    for after, enable, close in ((25.0, 200.0, 170.0), (-40.0, 500.0, 290.0)):
        table, span = synthetic_plateau(fin, after, enable, after > 0, close)
        result = decision(table, span, 20 * 4 / fin, fin, "x", "en", 0.9)
        assert result.blend_ps == pytest.approx(after, abs=1.0)
        assert result.stage_ps == pytest.approx(1e12 / fin / 4 + after, abs=1.0)
        assert result.hold_first_deg == pytest.approx(close, abs=2.0)
        assert result.hold_last_deg == pytest.approx(close, abs=2.0)
        assert result.early_deg == pytest.approx(enable, abs=2.0)
        assert result.late_deg == pytest.approx(720 - enable, abs=2.0)
        assert result.kept
        assert result.sample == (1.0 if after > 0 else 0.0)
        assert np.sign(result.master_v) == -np.sign(after)
        assert len(result.cycles) >= 15
        assert all(abs(blend - after) < 1.0 and high == (after > 0) for _, blend, _, high in result.cycles)


def test_decision_timing_flags_an_enable_outside_the_hold():
    print("an enable before the close or after the opening, or a close after the next decision, is not the kept one")
    fin = 1.6e9
    for enable, close, early, late in ((-100.0, 220.0, -100.0, 820.0), (800.0, 220.0, 800.0, -80.0)):
        table, span = synthetic_plateau(fin, 10.0, enable, True, close)
        result = decision(table, span, 20 * 4 / fin, fin, "x", "en", 0.9)
        assert result.early_deg == pytest.approx(early, abs=2.0)
        assert result.late_deg == pytest.approx(late, abs=2.0)
        assert not result.kept
    table, span = synthetic_plateau(fin, 10.0, 300.0, True, 400.0)
    result = decision(table, span, 20 * 4 / fin, fin, "x", "en", 0.9)
    assert result.hold_first_deg == pytest.approx(400.0, abs=2.0)
    assert result.early_deg == pytest.approx(300.0, abs=2.0)
    assert not result.kept


def test_decision_timing_without_a_close_at_the_end():
    print("a hold clock that stops before the last close fails on a locked plateau and reads NaN on one that slips")
    fin = 1.6e9
    table, span = synthetic_plateau(fin, 10.0, 300.0, True, 220.0)
    t = table["time"]
    stop = t[-1] - 11 / fin
    for name in ("v(x.hckp)", "v(x.hckn)"):
        table[name] = np.where(t < stop, table[name], 0.0)
    with pytest.raises(MeasureError):
        decision(table, span, 20 * 4 / fin, fin, "x", "en", 0.9)
    table["v(ckp)"] = np.cos(2 * np.pi * t * fin * 1.1) / 2
    table["v(ckn)"] = -table["v(ckp)"]
    result = decision(table, span, 20 * 4 / fin, fin, "x", "en", 0.9)
    assert not result.locked and not result.kept
    assert np.isnan(result.early_deg) and np.isnan(result.hold_first_deg)


def test_decision_timing_refuses_a_missing_vector():
    print("a table without the blend fails")
    table, span = synthetic_plateau(1.6e9, 10.0, 180.0, True)
    del table["v(x.bp)"]
    with pytest.raises(KeyError):
        decision(table, span, 20 * 4 / 1.6e9, 1.6e9, "x", "en", 0.9)


CASES = Path(__file__).parent / "cases"


def survey_case(name):
    """Plateau reads from a survey as the sampler bench printed them."""
    rows = []
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("#"):
            continue
        where, locked, phase, blend, first, last = line.split()
        rows.append((float(where), Decision(locked == "1", float(phase), float(blend), float(blend) + 150.0, -0.1,
                                            1.0, 250.0, 450.0, float(first), float(last), locked == "1")))
    return rows


def test_held_reads_drop_a_walking_plateau_beyond_a_slip():
    print("the tt 1.6 GHz survey keeps -4.0 to +2.6% and drops -6.8%, which walks 36 degrees beyond the slip at -5.4%")
    reads = survey_case("survey_tt_1600.txt")
    for order in (reads, reads[::-1]):
        held = held_reads(order)
        assert [w for w, _ in held] == [-4.0, -2.6, -1.2, 1.2, 2.6]
    fit = adler_fit([w for w, _ in held], [r.phase_deg for _, r in held])
    assert -1.5 < fit.centre < 0.5
    every = adler_fit([w for w, r in reads if r.locked], [r.phase_deg for w, r in reads if r.locked])
    assert every.centre < -2.5


def test_held_reads_drop_a_walking_plateau_on_its_own():
    print("without the slip the walking plateau still goes, and a settled one at the same place stays")
    reads = [pair for pair in survey_case("survey_tt_1600.txt") if pair[0] != -5.4]
    assert -6.8 not in [w for w, _ in held_reads(reads)]
    settled = [(w, r) if w != -6.8 else (w, Decision(True, r.phase_deg, r.blend_ps, r.stage_ps, r.master_v, r.sample,
                                                       r.early_deg, r.late_deg, 150.0, 154.0, True)) for w, r in reads]
    assert [w for w, _ in held_reads(settled)][0] == -6.8
    assert [w for w, _ in held_reads(settled, limit=3.0)][0] == -4.0


def test_held_reads_cut_each_side_from_the_origin():
    print("a slip near the origin on one side drops that whole side and leaves the other")
    reads = survey_case("survey_tt_1600.txt")
    moved = [(w, r) for w, r in reads if w != 1.2] + [(1.2, Decision(False, *([np.nan] * 9), False))]
    assert [w for w, _ in held_reads(moved)] == [-4.0, -2.6, -1.2]
    assert [w for w, _ in held_reads(reads, origin=-3.0)] == [-4.0, -2.6, -1.2, 1.2, 2.6]


def test_held_reads_refuse_a_locked_plateau_without_a_close():
    print("a locked plateau with no hold close to read fails")
    reads = survey_case("survey_tt_1600.txt")
    broken = [(w, r) if w != -1.2 else (w, Decision(True, r.phase_deg, r.blend_ps, r.stage_ps, r.master_v, r.sample,
                                                      r.early_deg, r.late_deg, np.nan, np.nan, True)) for w, r in reads]
    with pytest.raises(MeasureError):
        held_reads(broken)
