# Lock-edge measurement tests

from pathlib import Path

import numpy as np
import pytest

from alnyx.lockedge import (
    FreeCurve,
    Plateau,
    Setup,
    build_deck,
    header_at,
    phase_slipped,
    code_bracket,
    codes_between,
    detune_pct,
    flip_phase,
    gray_turns,
    half_width_fraction,
    level_changes,
    levels_at,
    majority,
    plateau_frequency,
    Hold,
    Reading,
    locked_flip,
    plateau_lock,
    presence_crossings,
    read_times,
    reduced_top,
    schedule,
    staircase,
    subckt_ports,
    thermometer_celsius,
    trim_pins,
)
from alnyx.measure import MeasureError, wrap_degrees
from alnyx.spice import Corner

CASES = Path(__file__).parent / "cases"
FIN = 1.6e9


def input_train(stop, fin=FIN):
    return np.arange(0.0, stop, 1.0 / fin)


def ring_train(stop, phase_of_time, fin=FIN, ratio=4):
    """Ring edges whose injection phase follows phase_of_time(t) in input degrees."""
    edges = []
    t = 0.0
    while t < stop:
        t_next = t + ratio / fin
        edges.append(t_next + phase_of_time(t_next) / 360.0 / fin)
        t = t_next
    return np.array(edges)


# Netlist parsing

def test_trim_pins_old_and_new():
    print("trim pins of a 3-bit and an 8-bit sampler")
    old = ".subckt bbpd CKA CKB DIN TRIM0 TRIM1 TRIM2 Q QB VDD VSS\n.ends bbpd\n"
    new = ".subckt bbpd CKA CKB DIN TRIM0 TRIM1 TRIM2 TRIM3\n+ TRIM4 TRIM5 TRIM6 TRIM7 Q QB VDD VSS\n.ends\n"
    assert trim_pins(old) == ["TRIM0", "TRIM1", "TRIM2"]
    assert trim_pins(new) == [f"TRIM{k}" for k in range(8)]


def test_trim_pins_broken():
    print("a sampler with no trim pins or a gap in them fails")
    with pytest.raises(MeasureError):
        trim_pins(".subckt bbpd CKA CKB DIN Q QB VDD VSS\n")
    with pytest.raises(MeasureError):
        trim_pins(".subckt bbpd CKA CKB DIN TRIM0 TRIM2 Q QB VDD VSS\n")
    with pytest.raises(MeasureError):
        trim_pins(".subckt ring A B\n.ends\n")


def test_reduced_top_drops_pump_and_divider():
    print("the reduced top keeps the sampler and loads the removed pins")
    text = (CASES / "lockedge_top.spice").read_text()
    ports, lines, live = reduced_top(text)
    assert ports[:4] == ["CKP", "CKN", "IBIAS", "INJ_EN"]
    names = [line.split()[0] for line in lines]
    assert "Xdiv" not in names and "Xcp" not in names
    assert "Xtrack" in names and "Cw_rxp" in names
    assert "Cw_win" not in names
    assert "Cw_vctrl" not in names
    pins = [line for line in lines if line.startswith("Cpin")]
    assert len(pins) == 3
    assert any(" tap0 " in line and "5f" in line for line in pins)
    assert any(" sampleb " in line for line in pins) and any(" SAMPLE " in line for line in pins)
    assert "sample" in live and "vctrl" not in live


def test_reduced_top_without_samplers():
    print("without samplers their pins stay as capacitors and their outputs go")
    text = (CASES / "lockedge_top.spice").read_text()
    ports, lines, live = reduced_top(text, samplers=False)
    names = [line.split()[0] for line in lines]
    assert "Xtrack" not in names and "Xrx" in names
    pins = [line for line in lines if line.startswith("Cpin")]
    assert sorted(line.split()[3] for line in pins if " tap0 " in line) == ["2.8f", "5f", "7.5f"]
    assert [line.split()[3] for line in pins if " rxp " in line] == ["3.4f"]
    assert not any(" sampleb " in line or " SAMPLE " in line for line in lines)
    assert "sample" not in live


def test_subckt_ports_missing():
    print("a missing subcircuit fails")
    with pytest.raises(MeasureError):
        subckt_ports("* nothing here\n", "alnyx")
    with pytest.raises(MeasureError):
        reduced_top(".subckt alnyx A B\nR1 A B 1k\n")


def test_thermometer():
    print("the thermometer reads its resistor's tempco")
    for celsius in (-40.0, 27.0, 125.0):
        current = -1.0 / (1e3 * (1 + 1e-3 * (celsius - 27.0)))
        assert thermometer_celsius(current) == pytest.approx(celsius, abs=1e-9)


# Staircase

def test_staircase_holds_and_ramps():
    print("plateaus hold their values and ramp between")
    plateaus = [Plateau(0.8, 10e-9), Plateau(0.9, 5e-9, ramp=4e-9), Plateau(0.7, 5e-9)]
    spans, stop = schedule(plateaus, start=2e-9)
    assert spans[0] == pytest.approx((2e-9, 12e-9))
    assert spans[1] == pytest.approx((16e-9, 21e-9))
    assert spans[2] == pytest.approx((22e-9, 27e-9))
    assert stop == pytest.approx(27e-9)
    points = staircase([p.vctrl for p in plateaus], spans)
    times = np.array([p[0] for p in points])
    values = np.array([p[1] for p in points])
    assert np.all(np.diff(times) >= 0)
    assert np.interp(14e-9, times, values) == pytest.approx(0.85)
    assert np.interp(18e-9, times, values) == pytest.approx(0.9)
    assert np.interp(25e-9, times, values) == pytest.approx(0.7)


# Frequency and lock

def test_plateau_frequency_known_and_duty():
    print("frequency of a 400 MHz wave with 40% duty")
    period = 2.5e-9
    rising = np.arange(0, 40e-9, period)
    falling = rising + 0.4 * period
    both = np.sort(np.concatenate([rising, falling]))
    assert plateau_frequency(both, (10e-9, 30e-9), 2e-9) == pytest.approx(400e6, rel=1e-9)
    assert plateau_frequency(both[::-1], (10e-9, 30e-9), 2e-9) == pytest.approx(400e6, rel=1e-9)
    with pytest.raises(MeasureError):
        plateau_frequency(both, (10e-9, 12e-9), 0.0)


def test_plateau_lock_steady_and_slipping():
    print("a steady phase locks and a 0.5% offset slips")
    stop = 60e-9
    reference = input_train(stop)
    steady = ring_train(stop, lambda t: 100.0)
    state = plateau_lock(reference, steady, (20e-9, 55e-9), 20e-9)
    assert state.locked
    assert state.phase_deg == pytest.approx(100.0, abs=0.5)

    slipping = np.arange(1, 70) * 4 / FIN * 1.005
    state = plateau_lock(reference, slipping[slipping < stop], (20e-9, 55e-9), 20e-9)
    assert not state.locked


def test_plateau_lock_converging_and_accelerating():
    print("a phase that slows down locks, one that speeds up does not")
    stop = 80e-9
    reference = input_train(stop)
    converging = ring_train(stop, lambda t: 60.0 - 40.0 * np.exp(-t / 10e-9))
    assert plateau_lock(reference, converging, (20e-9, 60e-9), 30e-9).locked
    accelerating = ring_train(stop, lambda t: 60.0 + 0.02 * (t * 1e9) ** 2)
    assert not plateau_lock(reference, accelerating, (20e-9, 60e-9), 30e-9).locked


def test_plateau_lock_broken():
    print("too few edges or a long hold window fails")
    reference = input_train(60e-9)
    with pytest.raises(MeasureError):
        plateau_lock(reference, np.array([30e-9, 32.5e-9]), (20e-9, 40e-9), 10e-9)
    with pytest.raises(MeasureError):
        plateau_lock(reference, ring_train(60e-9, lambda t: 0.0), (20e-9, 30e-9), 20e-9)


def test_detune_sign():
    print("a slow ring gives a positive detune")
    assert detune_pct(1.6e9, 396e6) == pytest.approx(1.0)
    assert detune_pct(1.6e9, 404e6) == pytest.approx(-1.0)


def test_free_curve_both_orders():
    print("the fitted curve inverts in either point order")
    vctrl = np.array([0.78, 0.79, 0.80, 0.81, 0.82])
    hz = 400e6 - 1.2e9 * (vctrl - 0.80) + 2e9 * (vctrl - 0.80) ** 2
    for order in (slice(None), slice(None, None, -1)):
        curve = FreeCurve(vctrl[order], hz[order])
        assert curve.vctrl_at(400e6) == pytest.approx(0.80, abs=1e-6)
        assert curve.vctrl_at(406e6) == pytest.approx(0.795, abs=2e-4)
        assert curve.gain(0.80) == pytest.approx(-1.2e9, rel=1e-3)


def test_free_curve_broken():
    print("a rising or short curve fails")
    with pytest.raises(MeasureError):
        FreeCurve([0.8, 0.81], [400e6, 401e6])
    with pytest.raises(MeasureError):
        FreeCurve([0.8], [400e6])
    with pytest.raises(MeasureError):
        FreeCurve([0.8, 0.81], [400e6, float("nan")])


# Sampler states

def test_levels_and_majority():
    print("levels read at set times, and their majority")
    t = np.linspace(0, 10e-9, 101)
    v = np.where(t > 5e-9, 1.8, 0.0)
    levels = levels_at(t, v, [2e-9, 6e-9, 8e-9], 0.9)
    assert list(levels) == [False, True, True]
    assert majority(levels) == (pytest.approx(2 / 3), True)
    assert majority([True, False, False]) == (pytest.approx(1 / 3), False)
    with pytest.raises(MeasureError):
        levels_at(t, v, [12e-9], 0.9)
    with pytest.raises(MeasureError):
        majority([])


def test_gray_turns_each_way():
    print("a full turn each way counts, a back-and-forth does not")
    order = [(0, 0), (0, 1), (1, 1), (1, 0)]
    forward = [order[k % 4] for k in range(9)]
    backward = forward[::-1]
    for train in (forward, backward):
        first, quarter = zip(*train)
        assert gray_turns(first, quarter) == (2, 0)
    dither = [order[k] for k in (0, 1, 0, 1, 2, 1, 2, 3, 2)]
    first, quarter = zip(*dither)
    assert gray_turns(first, quarter) == (0, 0)
    first, quarter = zip(*[(0, 0), (1, 1), (0, 0)])
    assert gray_turns(first, quarter) == (0, 2)


def test_gray_turns_broken():
    print("unequal or non-binary trains fail")
    with pytest.raises(MeasureError):
        gray_turns([0, 1], [0])
    with pytest.raises(MeasureError):
        gray_turns([0, 2], [0, 1])


def test_level_changes_and_fraction():
    print("crossings lie between the plateaus that differ")
    detunes = [-2.0, -1.0, 0.0, 1.0, 2.0]
    levels = [0, 0, 1, 1, 0]
    changes = level_changes(detunes, levels)
    assert list(changes) == [-0.5, 1.5]
    assert list(half_width_fraction(changes, -3.0, 2.0)) == pytest.approx([0.0, 0.8])
    with pytest.raises(MeasureError):
        level_changes([0.0, -1.0], [0, 1])
    with pytest.raises(MeasureError):
        half_width_fraction(0.0, 1.0, -1.0)


def test_flip_phase_wraps():
    print("the flip phase is interpolated across the wrap")
    detune, phase = flip_phase([0.0, 0.2, 0.4], [350.0, 10.0, 30.0], [0, 1, 1])
    assert detune == pytest.approx(0.1)
    assert phase == pytest.approx(0.0, abs=1e-9)
    detune, phase = flip_phase([0.0, 0.2, 0.4], [10.0, 20.0, 30.0], [1, 1, 0])
    assert (detune, phase) == (pytest.approx(0.3), pytest.approx(25.0))
    with pytest.raises(MeasureError):
        flip_phase([0.0, 0.2], [10.0, 20.0], [1, 1])


def test_code_bracket_both_directions():
    print("the bracket follows the flip either way")
    codes = [0, 32, 64, 96, 128]
    assert code_bracket(codes, [0, 0, 1, 1, 1]) == (32, 64)
    assert code_bracket(codes, [1, 1, 1, 0, 0]) == (64, 96)
    with pytest.raises(MeasureError):
        code_bracket(codes, [1, 1, 1, 1, 1])
    assert codes_between(32, 64, 3) == [40, 48, 56]
    assert codes_between(5, 7, 4) == [6]


def test_read_times_half_a_cycle_later():
    print("the tracking read lies half a ring period after each presence read")
    ring = np.arange(0, 40e-9, 2.5e-9)
    presence, tracking = read_times(ring, (20e-9, 36e-9), 10e-9)
    assert list(presence) == pytest.approx([27.5e-9, 30e-9, 32.5e-9])
    assert list(tracking - presence) == pytest.approx([1.25e-9] * 3)
    with pytest.raises(MeasureError):
        read_times(ring, (20e-9, 36e-9), 1e-9)


def reading(detune, phase, sample, locked=True):
    return Reading(detune, 128, Hold(locked, phase, 0.0, 5), sample, 0.0, 1.0, 0.0)


def test_locked_flip_and_lost_lock():
    print("the flip is taken among locked readings, and a lost lock fails")
    found = [reading(-0.2, 80.0, 0.0), reading(0.0, 90.0, 0.1), reading(0.2, 100.0, 0.9)]
    assert locked_flip(found, "case") == (pytest.approx(0.1), pytest.approx(95.0))
    found[0] = reading(-0.2, 80.0, 0.0, locked=False)
    with pytest.raises(MeasureError):
        locked_flip(found, "case")


def test_presence_crossings_skip_unlocked():
    print("presence crossings come from locked readings, nearest the centre first")
    found = []
    for detune, a, b, q, locked in [
        (-2.0, 1, 0, 0, False),
        (-1.0, 1, 0, 0, True),
        (0.0, 1, 0, 1, True),
        (1.0, 0, 1, 1, True),
        (2.0, 0, 1, 0, True),
    ]:
        found.append(Reading(detune, 4, Hold(locked, 0.0, 0.0, 5), 0.0, float(a), float(b), float(q)))
    crossings = presence_crossings(found, -2.0, 2.0)
    assert crossings["present_a"] == pytest.approx([0.25])
    assert crossings["present_b"] == pytest.approx([0.25])
    assert crossings["quarter"] == pytest.approx([-0.25, 0.75])


def test_plateau_lock_few_edges_while_slipping():
    print("a slipping ring with few edges in the window reads as unlocked")
    reference = input_train(60e-9)
    slow = np.arange(1, 20) * 4 / FIN * 1.6
    state = plateau_lock(reference, slow[slow < 60e-9], (20e-9, 50e-9), 8e-9)
    assert not state.locked


def test_reduced_top_of_the_project():
    print("the project's top reduces with its trim pins matching the sampler's")
    root = Path(__file__).parent.parent
    ports, lines, live = reduced_top((root / "circuits" / "alnyx.spice").read_text())
    top_trims = [port for port in ports if port.upper().startswith("TRIM")]
    assert top_trims == trim_pins((root / "circuits" / "bbpd.spice").read_text())
    models = [line.split()[-1] for line in lines if line.startswith("X")]
    assert "charge_pump" not in models and "div8" not in models
    assert models.count("bbpd") >= 1 and "vctrl" in live
    assert models.count("slip_sampler") == 8 and "cml_div2" in models and "tspc_chain" in models


# Slips across the phase wrap

def test_plateau_lock_dithering_across_the_wrap():
    print("a locked phase dithering across 0 degrees holds, in both directions of dither")
    stop = 60e-9
    reference = input_train(stop)
    for sign in (1.0, -1.0):
        dither = ring_train(stop, lambda t: sign * 1.5 * np.sin(2 * np.pi * t / 7e-9))
        state = plateau_lock(reference, dither, (20e-9, 55e-9), 20e-9)
        assert state.locked
        assert abs(wrap_degrees(state.phase_deg)) < 2.0


def test_plateau_lock_slipping_through_the_wrap_both_ways():
    print("a phase running through 0 degrees at 10 degrees a ring cycle slips either way")
    stop = 80e-9
    reference = input_train(stop)
    for sign in (1.0, -1.0):
        running = ring_train(stop, lambda t: sign * 10.0 * t / (4 / FIN))
        assert not plateau_lock(reference, running, (20e-9, 70e-9), 30e-9).locked


def test_phase_slipped_known_cases():
    print("single wrap counts are no slip, a half turn or a period off by two is")
    reference = input_train(60e-9)
    assert not phase_slipped(reference, ring_train(60e-9, lambda t: -0.5 if int(t / 5e-9) % 2 else 0.5))
    assert phase_slipped(reference, ring_train(60e-9, lambda t: 200.0 * t / 60e-9))
    assert not phase_slipped(reference, ring_train(60e-9, lambda t: 100.0 * t / 60e-9))
    skipped = np.arange(1, 10) * 4 / FIN
    skipped[5:] += 2 / FIN
    assert phase_slipped(reference, skipped)
    assert not phase_slipped(reference, np.array([10e-9]))


# Temperature of a deck

def test_header_at_replaces_the_temperature(tmp_path):
    print("the header copy holds the new .temp alone")
    header = tmp_path / "corner.spice"
    header.write_text("* tt\n.lib x\n.temp 27\n.param vdd=1.8\n")
    for temp in (-40.0, 125.0):
        copy = header_at(header, temp, tmp_path / "runs")
        lines = copy.read_text().splitlines()
        assert [line for line in lines if line.startswith(".temp")] == [f".temp {temp:g}"]
        assert ".param vdd=1.8" in lines and ".lib x" in lines


def test_header_at_needs_one_temp_line(tmp_path):
    print("a header with no .temp line or with two fails")
    for text in ("* tt\n", "* tt\n.temp 27\n.temp 85\n"):
        header = tmp_path / "corner.spice"
        header.write_text(text)
        with pytest.raises(MeasureError):
            header_at(header, -40.0, tmp_path)


def test_deck_at_another_temperature(tmp_path):
    print("a deck at -40 C includes the header copy and sets no .option temp")
    root = Path(__file__).parent.parent
    header = tmp_path / "corner.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((root / "circuits" / "bbpd.spice").read_text())
    corner = Corner("tt", header, netlist, 1.8, 27.0)
    setup = Setup(corner, netlist, tmp_path / "runs", 1.6e9, temp=-40.0)
    text, _, _ = build_deck(setup, [Plateau(0.85, 10e-9)], "out.txt", ["v(s1p)"], samplers=False)
    assert "option temp" not in text
    assert f".include {tmp_path / 'runs' / 'header_-40.spice'}" in text
    assert "Rthermometer" in text
    text, _, _ = build_deck(Setup(corner, netlist, tmp_path / "runs", 1.6e9), [Plateau(0.85, 10e-9)], "out.txt", ["v(s1p)"])
    assert f".include {header}" in text and "Rthermometer" not in text


# Reduced decks with some samplers

def test_reduced_top_with_the_tracking_or_presence_flops_alone():
    print("track keeps the flop that drives SAMPLE, presence keeps the divider and slip samplers")
    text = (Path(__file__).parent.parent / "circuits" / "alnyx.spice").read_text()
    _, lines, _ = reduced_top(text, samplers="track")
    models = [line.split()[-1] for line in lines if line.startswith("X")]
    flops = [line for line in lines if line.startswith("X") and line.split()[-1] == "bbpd"]
    assert len(flops) == 1 and " SAMPLE " in flops[0]
    assert not {"cml_div2", "tspc_chain", "slip_sampler"} & set(models)
    loads = [line for line in lines if line.startswith("C") and "slip sampler CLK" in line]
    assert len(loads) == 8
    _, lines, _ = reduced_top(text, samplers="presence")
    models = [line.split()[-1] for line in lines if line.startswith("X")]
    assert "bbpd" not in models
    assert models.count("slip_sampler") == 8 and "cml_div2" in models and "tspc_chain" in models
    with pytest.raises(MeasureError):
        reduced_top(text, samplers="some")


# Edge search with a survey point that slips on a longer hold

def fake_search(monkeypatch, edge_short, edge_long):
    """Patch the runs so a plateau locks inside edge_short in a survey and inside edge_long in a refining round."""
    import alnyx.lockedge as lockedge

    curve = FreeCurve(np.array([0.8, 0.9]), np.array([410e6, 390e6]))
    setup = type("FakeSetup", (), {"fin": 1.6e9, "cycle": 2.5e-9})()
    runs = []

    def run_job(setup, job):
        job.spans, _ = schedule(job.plateaus, job.start)
        runs.append(job.name)
        return job

    def first_unlocked(job, hold, skip=1):
        states = []
        for plateau in job.plateaus:
            detune = detune_pct(1.6e9, curve.frequency(plateau.vctrl))
            edge = edge_long if "refine" in job.name else edge_short
            states.append(Hold(abs(detune) < edge, 0.0, 0.0, 5))
        for index, state in enumerate(states[skip:]):
            if not state.locked:
                return index, states
        return None, states

    monkeypatch.setattr(lockedge, "run_job", run_job)
    monkeypatch.setattr(lockedge, "first_unlocked", first_unlocked)
    return lockedge, setup, curve, runs


def test_edge_search_retreats_more_than_once(monkeypatch):
    print("two survey points that slip on the longer hold move the bracket in twice")
    lockedge, setup, curve, runs = fake_search(monkeypatch, edge_short=5.3, edge_long=2.9)
    centre = curve.vctrl_at(400e6)
    edge, (inner, outer) = lockedge.edge_search(setup, curve, centre, +1, rounds=1)
    assert inner < 2.9 < outer
    assert outer - inner == pytest.approx(0.3, abs=1e-6)
    assert sum(name.startswith("high_refine") for name in runs) == 3
    edge, (inner, outer) = lockedge.edge_search(setup, curve, centre, -1, rounds=1)
    assert outer < -2.9 < inner


def test_edge_search_narrow_and_unbounded(monkeypatch):
    print("a range narrower than the first survey point is bracketed from the centre, one wider than the surveys fails")
    lockedge, setup, curve, _ = fake_search(monkeypatch, edge_short=1.0, edge_long=0.5)
    _, (inner, outer) = lockedge.edge_search(setup, curve, curve.vctrl_at(400e6), +1, rounds=1)
    assert inner < 0.5 < outer
    lockedge, setup, curve, _ = fake_search(monkeypatch, edge_short=20.0, edge_long=20.0)
    with pytest.raises(MeasureError):
        lockedge.edge_search(setup, curve, curve.vctrl_at(400e6), +1, rounds=1)


def test_edges_at_gives_each_side_its_survey_and_the_brackets(monkeypatch):
    print("each side walks its own survey, and the brackets come back on the scale of the edges")
    lockedge, setup, curve, runs = fake_search(monkeypatch, edge_short=6.5, edge_long=6.5)
    surveys = []
    search = lockedge.edge_search

    def edge_search(setup, curve, centre, side, survey=lockedge.SURVEY, **options):
        surveys.append((side, tuple(survey)))
        return search(setup, curve, centre, side, survey=survey, **options)

    monkeypatch.setattr(lockedge, "edge_search", edge_search)
    vctrl = curve.vctrl_at(400e6 * (1 - 0.01))
    reference = detune_pct(1.6e9, curve.frequency(vctrl))
    brackets = []
    low, high = lockedge.edges_at(setup, vctrl, curve, rounds=0, brackets=brackets,
                                  surveys=((1.2, 2.4, 3.6, 4.8, 6.0, 7.2), (1.2, 2.4, 3.6, 4.8)))
    assert sorted(surveys) == [(-1, (1.2, 2.4, 3.6, 4.8, 6.0, 7.2)), (1, (1.2, 2.4, 3.6, 4.8))]
    assert "high_survey1" in runs and "low_survey1" not in runs
    assert len(brackets) == 2
    (low_inner, low_outer), (high_inner, high_outer) = brackets
    assert low_outer + reference < -6.5 < low_inner + reference
    assert high_inner + reference < 6.5 < high_outer + reference
    assert low == pytest.approx(0.5 * (low_inner + low_outer))
    assert high == pytest.approx(0.5 * (high_inner + high_outer))

