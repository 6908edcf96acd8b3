# Tests of the substitute runs' measurements and the fitted behavioural ring

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from alnyx import substitute
from alnyx.measure import MeasureError, crossings
from alnyx.model import Parameters
from alnyx.modelbench import blend_edges, blend_lag, common_ripple
from alnyx.waves import read_table

CASES = Path(__file__).parent / "cases"
RIPPLE = {stage: [1.23 - 0.01 * stage, [(2, 0.03, -0.01 * stage), (4, 0.02, 0.0), (6, 0.0, 0.0), (8, 0.0, 0.0)]]
          for stage in (1, 2, 3)}
# Stage differences of 0.87 V peak, a sixteenth of a ring cycle before the blend's crossing and one and three after it
SHAPE = {stage: [0.0, [(1, 0.87 * math.sin(2 * math.pi * lead), 0.87 * math.cos(2 * math.pi * lead)),
                       *((h, 0.0, 0.0) for h in (3, 5, 7, 9, 11))]]
         for stage, lead in ((1, 0.0625), (2, -0.0625), (3, -0.1875))}
LEVELS = {"common_v": 1.23, "amplitude_v": 0.87, "vbn_v": 0.9, "receiver_delay_s": 266e-12, "buffer_delay_s": 210e-12,
          "ripple": RIPPLE, "shape": SHAPE}
FIN = 1.6e9
RING_PERIOD = 4.0 / FIN
DIVIDED = 8 * RING_PERIOD


@pytest.fixture
def params():
    return Parameters.load(CASES / "model_tt.json")


# Fitted ring settings

def test_settings_follow_the_fit(params):
    data = params.to_dict()
    data["band_hz"][2][-1] = 1.2e8
    params = Parameters.from_dict(data)
    settings, end = substitute.ring_settings(params, 2, FIN, LEVELS)
    half = params.half_lock_hz(FIN)
    assert settings["half"] == pytest.approx(half)
    assert settings["shift"] == pytest.approx(1 + 0.01 * params.at("inj_shift_pct", FIN))
    assert settings["offset"] == params.at("ring_offset_ps", FIN)
    assert settings["slope"] == pytest.approx(params.at("ring_slope_ps_per_pct", FIN) + 1e12 / (800 * np.pi * half))
    assert (settings["vbn"], settings["buffer"]) == (0.9, 210e-12)
    assert (settings["d1c1"], settings["d1s1"], settings["d3c3"]) == pytest.approx((0.3329, 0.8038, 0.0), abs=1e-4)
    assert (settings["m1"], settings["m3"], settings["c2h2"], settings["s3h2"], settings["c1h4"]) == \
        (1.22, 1.2, 0.03, -0.03, 0.02)
    assert [settings[f"f{index}"] for index in range(6)] == params.band_hz[2]
    assert end == params.band_vctrl[-1]


def test_stopped_point_extends_the_last_slope(params):
    settings, end = substitute.ring_settings(params, 4, FIN, LEVELS)
    curve = params.band_hz[4]
    assert curve[-1] is None
    slope = (curve[4] - curve[3]) / (params.band_vctrl[4] - params.band_vctrl[3])
    assert settings["f5"] == pytest.approx(curve[4] + slope * (params.band_vctrl[5] - params.band_vctrl[4]))
    assert end == params.band_vctrl[4]


def test_curve_past_zero_fails(params):
    data = params.to_dict()
    data["band_hz"][4] = [6e8, 4e8, 2e8, 1e7, None, None]
    with pytest.raises(MeasureError):
        substitute.ring_settings(Parameters.from_dict(data), 4, FIN, LEVELS)


def test_curve_of_wrong_length_fails(params):
    data = params.to_dict()
    data["band_vctrl"] = data["band_vctrl"][:5]
    data["band_hz"] = [curve[:5] for curve in data["band_hz"]]
    with pytest.raises(MeasureError):
        substitute.ring_settings(Parameters.from_dict(data), 2, FIN, LEVELS)


def test_longer_curve_gives_the_six_points_around_the_centre(params):
    print("a curve of eight points gives the six that hold the centre furthest inside, from either end")
    data = params.to_dict()
    step = 0.05
    data["band_vctrl"] = [0.65 + step * index for index in range(8)]
    data["band_hz"] = [[6e8 - 2e8 * (v - 0.65) - 1e7 * band for v in data["band_vctrl"]] for band in range(8)]
    longer = Parameters.from_dict(data)
    settings, end = substitute.ring_settings(longer, 2, FIN, LEVELS, centre=0.72)
    assert [settings[f"v{index}"] for index in range(6)] == pytest.approx(data["band_vctrl"][:6])
    assert end == pytest.approx(data["band_vctrl"][5])
    settings, end = substitute.ring_settings(longer, 2, FIN, LEVELS, centre=0.93)
    assert [settings[f"v{index}"] for index in range(6)] == pytest.approx(data["band_vctrl"][2:])
    assert settings["f0"] == pytest.approx(data["band_hz"][2][2])
    settings, _ = substitute.ring_settings(longer, 2, FIN, LEVELS, centre=0.83)
    assert settings["v0"] == pytest.approx(0.70)
    with pytest.raises(MeasureError):
        substitute.ring_settings(longer, 2, FIN, LEVELS, centre=1.2)


# Instances kept from the top level

def test_detector_is_the_one_on_the_pump():
    line = substitute.tracking_instance(CASES / "substitute_top.spice")
    assert line.split()[0] == "Xtrack"
    assert "SAMPLE sampleb" in line


def test_unwired_pump_fails():
    with pytest.raises(MeasureError):
        substitute.tracking_instance(CASES / "substitute_unwired.spice")


def test_wire_loads_on_kept_nets_only():
    names = [line.split()[0] for line in substitute.wire_loads(CASES / "substitute_top.spice")]
    assert names == ["Cw_rxp", "Cw_vctrl", "Cw_up", "Cw_s1"]


# Packets and counts

def staircase(steps, ripple=2e-4, start=10e-9, lead=2e-9, points=40):
    """VCTRL with a step inside each window and ring-rate ripple, sampled finely, and the window wave."""
    t = np.arange(0.0, start + (len(steps) + 1) * DIVIDED, RING_PERIOD / points)
    starts = start + lead + DIVIDED * np.arange(len(steps))
    vctrl = 0.8 + ripple * np.sin(2 * np.pi * t / RING_PERIOD)
    win = np.zeros_like(t)
    for begin, step in zip(starts, steps):
        vctrl += step * np.clip((t - begin) / RING_PERIOD, 0.0, 1.0)
        win[(t >= begin) & (t < begin + RING_PERIOD)] = 1.8
    return t, vctrl, win, starts


def test_packet_steps_cancel_the_ripple():
    steps = [40e-6, -35e-6, 50e-6]
    t, vctrl, _, starts = staircase(steps)
    found = substitute.packet_steps(t, vctrl, starts, RING_PERIOD)
    assert found == pytest.approx(steps, abs=1e-6)


def test_packet_too_near_the_end_fails():
    t, vctrl, _, starts = staircase([40e-6])
    with pytest.raises(MeasureError):
        substitute.packet_steps(t, vctrl, starts + 2 * DIVIDED, RING_PERIOD)


def edges(start, period, stop):
    return np.arange(start, stop, period)


def window_inputs(step, drop=None, start=30e-9):
    """One window's VCTRL staircase with ripple, and input and PH edges that hold the count."""
    t, vctrl, win, starts = staircase([step], start=start)
    inputs = edges(0.1e-9, 1.0 / FIN, t[-1])
    phases = [edges(0.3e-9 + number * RING_PERIOD / 8, RING_PERIOD, t[-1]) for number in range(8)]
    if drop is not None:
        index = int(np.searchsorted(phases[drop], starts[0]))
        phases[drop] = np.delete(phases[drop], index)
    return t, vctrl, win, inputs, phases, starts[0]


@pytest.mark.parametrize("step", [40e-6, -25e-6])
def test_one_window_packet_and_count(step):
    t, vctrl, win, inputs, phases, start = window_inputs(step)
    found = substitute.one_window(t, vctrl, win, inputs, phases, 1.8, 20e-9, 1.0 / FIN)
    print(f"packet {found.steps[0] * 1e6:+.2f} uV at {found.times[0] * 1e9:.2f} ns")
    assert found.steps == pytest.approx([step], abs=1e-6)
    assert found.times[0] == pytest.approx(start, abs=RING_PERIOD / 40)
    assert found.bad_counts == 0
    assert not found.reasons


def test_one_window_takes_the_first_after_release():
    t, vctrl, win, _ = staircase([40e-6, -30e-6], start=10e-9)
    inputs = edges(0.1e-9, 1.0 / FIN, t[-1])
    phases = [edges(0.3e-9 + number * RING_PERIOD / 8, RING_PERIOD, t[-1]) for number in range(8)]
    early = substitute.one_window(t, vctrl, win, inputs, phases, 1.8, 1e-9, 1.0 / FIN)
    late = substitute.one_window(t, vctrl, win, inputs, phases, 1.8, 13e-9, 1.0 / FIN)
    assert early.steps == pytest.approx([40e-6], abs=1e-6)
    assert late.steps == pytest.approx([-30e-6], abs=1e-6)


def test_missing_phase_edge_in_the_cycles_is_a_bad_count():
    t, vctrl, win, inputs, phases, _ = window_inputs(40e-6, drop=3)
    found = substitute.one_window(t, vctrl, win, inputs, phases, 1.8, 20e-9, 1.0 / FIN)
    assert found.bad_counts >= 1
    assert "PH3" in found.reasons[0]


def test_no_window_after_release_fails():
    t, vctrl, win, inputs, phases, start = window_inputs(40e-6)
    with pytest.raises(MeasureError):
        substitute.one_window(t, vctrl, win, inputs, phases, 1.8, start + 1e-9, 1.0 / FIN)


def test_run_ending_inside_the_cycles_fails():
    t, vctrl, win, inputs, phases, start = window_inputs(40e-6)
    keep = t < start + RING_PERIOD + 1e-9
    with pytest.raises(MeasureError):
        substitute.one_window(t[keep], vctrl[keep], win[keep], inputs, phases, 1.8, 20e-9, 1.0 / FIN)


def test_too_few_cycles_for_the_reads_fail():
    t, vctrl, win, inputs, phases, _ = window_inputs(40e-6)
    with pytest.raises(MeasureError):
        substitute.one_window(t, vctrl, win, inputs, phases, 1.8, 20e-9, 1.0 / FIN, cycles=6)


@pytest.mark.parametrize("detune, gain, sign", [(0.003, -7.6e8, 1), (-0.003, -7.6e8, -1),
                                                (0.003, 7.6e8, -1), (-0.003, 7.6e8, 1)])
def test_expected_sign(detune, gain, sign):
    assert substitute.expected_sign(detune, gain) == sign


def test_expected_sign_needs_a_detune():
    with pytest.raises(MeasureError):
        substitute.expected_sign(0.0, -7.6e8)


def test_packet_verdict():
    assert substitute.packet_verdict([40e-6, 38e-6], 1, 40e-6) == []
    assert "wrong way" in substitute.packet_verdict([40e-6, -38e-6], 1, 40e-6)[0]
    assert "wrong way" in substitute.packet_verdict([40e-6, -38e-6], -1, 40e-6)[0]
    assert "under" in substitute.packet_verdict([40e-6, 10e-6], 1, 40e-6)[0]
    assert substitute.packet_verdict([], 1, 40e-6) == ["no packets"]


# The behavioural ring itself

def test_intrinsic_slope():
    assert substitute.intrinsic_slope_ps_per_pct(16e6) == pytest.approx(-24.87, abs=0.01)
    with pytest.raises(MeasureError):
        substitute.intrinsic_slope_ps_per_pct(0.0)


RING_DECK = """* ring_fitted at a held detune
.include {ring}
.option method=trap
Vdd vdd 0 1.8
Vinjp rxp 0 sin(1.3 0.15 1.6e9 0.1n)
Vinjn rxn 0 sin(1.3 -0.15 1.6e9 0.1n)
Vv vctrl 0 0.8
X1 rxp rxn vctrl s1p s1n s2p s2n s3p s3n vbn p0 p1 p2 p3 p4 p5 p6 p7 t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 ring_fitted
+ fin=1.6e9 half={half} shift=1 offset=5 slope=-3 buffer=200e-12 m1=1.2 m2=1.2 m3=1.2 c1h4=0.05 vbn=0.9
+ d1c1=0.306147 d1s1=0.739104 d2c1=-0.306147 d2s1=0.739104 d3c1=-0.739104 d3s1=0.306147
+ v0=0.7 f0={f0} v1=0.8 f1={f1} v2=0.85 f2=3.6e8 v3=0.9 f3=3.5e8 v4=0.95 f4=3.4e8 v5=1.0 f5=3.3e8
.ic v(x1.drift)=0
.control
set wr_singlescale
set wr_vecnames
tran 12.5p 120n 0 12.5p
wrdata ring.txt v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(rxp) v(rxn) v(t1) v(p0) v(vbn)
quit
.endc
.end
"""


def run_ring(folder, free_hz, half_hz):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the behavioural ring cannot be checked")
    deck = RING_DECK.format(ring=substitute.RING, half=half_hz, f0=free_hz + 2e7, f1=free_hz)
    (folder / "ring.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, check=True, capture_output=True)
    return read_table(folder / "ring.txt")


@pytest.mark.parametrize("detune_pct", [0.25, -0.25])
def test_ring_locks_with_the_fitted_lag(tmp_path, detune_pct):
    table = run_ring(tmp_path, 4e8 * (1 + detune_pct / 100), 16e6)
    t = table["time"]
    ph0 = crossings(t, table["v(p0)"], 0.9, hysteresis=0.2)
    late = ph0[ph0 > 60e-9]
    assert (late.size - 1) / (late[-1] - late[0]) == pytest.approx(4e8, rel=1e-4)

    # Expect the fitted offset and excess slope on top of the injection phase's own turn
    psi = np.arcsin(-(4e8 / 16e6) * detune_pct / 100)
    expected = 5 - 3 * detune_pct + 1e12 * psi / (2 * np.pi * 1.6e9)
    blend, receiver = blend_edges(table)
    lag = 1e12 * blend_lag(blend, receiver, 60e-9, 120e-9)
    print(f"detune {detune_pct:+.2f}%: blend lag {lag:.2f} ps, expected {expected:.2f} ps")
    assert lag == pytest.approx(expected, abs=0.5)
    assert np.mean(table["v(vbn)"]) == pytest.approx(0.9, abs=1e-3)

    # Check that stage 1 carries the fitted common-mode ripple, locked to the blend
    late_blend = blend[blend > 60e-9]
    inside = (t > late_blend[0]) & (t < late_blend[-1])
    common = 0.5 * (table["v(s1p)"] + table["v(s1n)"])
    mean, terms = common_ripple(t[inside], common[inside], late_blend[0], 4e8)
    assert mean == pytest.approx(1.2, abs=1e-3)
    assert dict((h, (c, s)) for h, c, s in terms)[4] == pytest.approx((0.05, 0.0), abs=2e-3)

    # Check that stage 3, which clocks the detector's hold latch, crosses a stage after stage 2
    second = crossings(t, table["v(s2p)"] - table["v(s2n)"], 0.0, "rise", hysteresis=0.2)
    third = crossings(t, table["v(s3p)"] - table["v(s3n)"], 0.0, "rise", hysteresis=0.2)
    second = second[second > 60e-9][:-1]
    gaps = third[np.searchsorted(third, second)] - second
    assert np.mean(gaps) == pytest.approx(2.5e-9 / 8, abs=5e-12)

    # Check that the enable tap rises a stage and the buffer delay after the blend
    enable = crossings(t, table["v(t1)"], 0.9, "rise", hysteresis=0.2)
    after = enable[np.searchsorted(enable, blend[blend > 60e-9])[:-1]] - blend[blend > 60e-9][:-1]
    assert np.mean(after) == pytest.approx(2.5e-9 / 16 + 200e-12, abs=10e-12)


def test_ring_beyond_its_range_does_not_lock(tmp_path):
    table = run_ring(tmp_path, 4.2e8, 4e6)
    ph0 = crossings(table["time"], table["v(p0)"], 0.9, hysteresis=0.2)
    late = ph0[ph0 > 60e-9]
    assert abs((late.size - 1) / (late[-1] - late[0]) / 4e8 - 1) > 0.02


# Detector reading of a run against the model

@pytest.mark.parametrize("lag_ps", [12.0, -30.0])
def test_detector_reading_of_known_waves(params, lag_ps):
    from tests.test_model import stage_waves
    lag, expected, threshold = substitute.detector_reading(stage_waves(lag_ps * 1e-12), params, params.trim_mid() + 4,
                                                           FIN, 0.5, 2e-9, 30e-9)
    assert lag == pytest.approx(lag_ps, abs=0.2)
    fin_offset = params.at("ring_offset_ps", FIN)
    assert expected == pytest.approx(fin_offset + 0.5 * params.at("ring_slope_ps_per_pct", FIN))
    assert threshold == pytest.approx(params.flop_offset_ps + 4 * params.trim_step_ps)


def test_detector_reading_without_edges_fails(params):
    from tests.test_model import stage_waves
    waves = stage_waves(10e-12)
    waves["v(rxp)"] = waves["v(rxn)"] = np.full_like(waves["time"], 1.3)
    with pytest.raises(MeasureError):
        substitute.detector_reading(waves, params, params.trim_mid(), FIN, 0.0, 2e-9, 30e-9)
