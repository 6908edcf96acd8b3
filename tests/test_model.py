# Tests of the sampled loop model

import json
import math
from pathlib import Path

import numpy as np
import pytest

from alnyx.model import (
    BandCurve,
    GrayCount,
    ModelError,
    Parameters,
    Plant,
    agreement_pct,
    asymmetry_match,
    bandwidth_3db,
    calibrate,
    edge_direction,
    efficiency_for,
    lock_range,
    mixing_coefficient,
    settling_time,
    target_count,
    tracking_record,
    tracking_span,
    worst,
)

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def params():
    return Parameters.load(CASES / "model_tt.json")


def quiet(params):
    """The typical parameters with a noiseless sampler."""
    data = params.to_dict()
    data["aperture_ps"] = 0.0
    return Parameters.from_dict(data)


def settle_free(plant, band, cycles, **inputs):
    for _ in range(cycles):
        step = plant.divided_cycle(band=band, **inputs)
    return step


# Lock-range expression

def test_mixing_coefficients():
    assert mixing_coefficient(1) == pytest.approx(1 / math.pi)
    assert mixing_coefficient(3) == pytest.approx(-1 / (3 * math.pi))
    assert mixing_coefficient(5) == pytest.approx(1 / (5 * math.pi))
    with pytest.raises(ModelError):
        mixing_coefficient(4)


def test_lock_range_at_the_square_wave_limit():
    assert lock_range(0.0375) == pytest.approx(0.02, rel=2e-3)
    assert lock_range(0.075) == pytest.approx(0.04, rel=5e-3)
    assert lock_range(0.0) == 0.0


def test_efficiency_inverts_the_lock_range():
    for width in (0.02, 0.045, 0.06):
        assert lock_range(efficiency_for(width)) == pytest.approx(width, rel=1e-9)
    assert efficiency_for(0.02) == pytest.approx(0.0375, rel=2e-3)
    with pytest.raises(ModelError):
        efficiency_for(-0.01)
    with pytest.raises(ModelError):
        lock_range(1.5)


# Injection locking

def detuned_plant(params, detune_share, fin=1.6e9):
    """A plant whose free-running frequency (injection on) is detune_share of the half range from fin / 4."""
    plant = Plant(params, fin_hz=fin, seed=1)
    band = 4
    half, shift = plant.injection(True)
    want = (fin / 4 + detune_share * half) / shift
    plant.vctrl = plant.curves[band].solve(want)
    return plant, band, half


def test_adler_settles_to_its_phase_with_the_m_times_corner(params):
    plant, band, half = detuned_plant(params, 0.5)
    settle_free(plant, band, 40, hold=True)
    target = math.asin(-0.5)
    assert math.remainder(plant.psi - target, 2 * math.pi) == pytest.approx(0.0, abs=1e-3)

    # Disturb the phase and fit the decay
    plant.psi += math.radians(10)
    plant.record = []
    settle_free(plant, band, 2, hold=True)
    times = np.array([t for t, _, _ in plant.record]) - plant.record[0][0]
    error = np.array([math.remainder(psi - target, 2 * math.pi) for _, psi, _ in plant.record])
    rate = -np.polyfit(times[:6], np.log(np.abs(error[:6])), 1)[0]
    expected = 2 * math.pi * 4 * half * math.cos(target)
    assert rate == pytest.approx(expected, rel=0.1)


def test_ring_slips_at_the_beat_rate_beyond_the_range(params):
    plant, band, half = detuned_plant(params, 1.5)
    cycles = 400
    slips = sum(plant.divided_cycle(band=band, hold=True).slipped for _ in range(cycles))
    duration = plant.time_s
    beat = 4 * half * math.sqrt(1.5 ** 2 - 1)
    assert slips < 0
    assert -slips == pytest.approx(beat * duration, rel=0.05)


def test_no_slip_inside_the_range(params):
    for share in (-0.9, 0.0, 0.9):
        plant, band, _ = detuned_plant(params, share)
        steps = [plant.divided_cycle(band=band, hold=True) for _ in range(200)]
        assert sum(abs(s.slipped) for s in steps) == 0
        assert steps[-1].locked


def test_injection_shift_raises_the_free_running_frequency(params):
    plant = Plant(params, fin_hz=1.6e9)
    off = plant.divided_cycle(band=4, inj_en=False, hold=True).free_hz
    on = plant.divided_cycle(band=4, inj_en=True, hold=True).free_hz
    assert on / off - 1 == pytest.approx(params.at("inj_shift_pct", 1.6e9) / 100, rel=1e-3)
    plant.clock_present = False
    assert plant.divided_cycle(band=4, inj_en=True, hold=True).free_hz == pytest.approx(off)


# Detector and pump

def test_sampler_reads_a_fast_ring_as_one(params):
    params = quiet(params)
    for share, expected in ((0.8, 1), (-0.8, 0)):
        plant, band, half = detuned_plant(params, share)
        settle_free(plant, band, 30, hold=True)
        # Centre the flop on the lock centre, so the sign follows the detune alone
        offset = params.at("ring_offset_ps", 1.6e9) - params.flop_offset_ps
        trim = params.trim_mid() + round(offset / params.trim_step_ps)
        assert plant.divided_cycle(band=band, hold=True, trim=trim).sample == expected


def test_forced_packets_move_vctrl_by_the_pump_charge(params):
    plant = Plant(params, fin_hz=1.6e9)
    start = plant.vctrl
    step = settle_free(plant, 4, 10, inj_en=False, force=True, fdir=True, icp=1)
    packet = params.pump_up_a[1] / step.ring_hz / params.cf_f
    drift = params.hold_drift_v_per_s * plant.time_s
    assert plant.vctrl - start - drift == pytest.approx(10 * packet, rel=0.02)

    start = plant.vctrl
    settle_free(plant, 4, 10, inj_en=False, force=True, fdir=False, icp=3)
    assert plant.vctrl < start - 9 * params.pump_dn_a[3] / step.ring_hz / params.cf_f


def test_hold_preset_and_leakage(params):
    plant = Plant(params, fin_hz=1.6e9)
    plant.vctrl = 0.9
    plant.leak_a = 5e-12
    step = plant.advance(1000, band=4, inj_en=False, hold=True)
    expected = 0.9 + (5e-12 / params.cf_f + params.hold_drift_v_per_s) * step.period_s
    assert plant.vctrl == pytest.approx(expected, rel=1e-6)
    assert step.cycles == 1000
    plant.divided_cycle(band=4, preset=True)
    assert plant.vctrl == pytest.approx(params.vctrl_preset)


def test_drift_blocks_agree_with_single_cycles(params):
    first, second = Plant(params), Plant(params)
    first.leak_a = second.leak_a = -20e-12
    block = first.advance(300, band=2, inj_en=False, hold=True)
    total = sum(second.divided_cycle(band=2, inj_en=False, hold=True).period_s for _ in range(300))
    assert block.period_s == pytest.approx(total, rel=1e-4)
    assert first.vctrl == pytest.approx(second.vctrl, abs=1e-6)


def test_tracking_pulls_a_fast_ring_slow(params):
    calibration = calibrate(params, 1.6e9)
    plant = calibration.plant
    plant.vctrl -= 0.002
    before = plant.vctrl
    for _ in range(30):
        plant.divided_cycle(band=calibration.band, trim=calibration.trim)
    assert plant.vctrl > before + 0.0005


def test_bang_bang_dither_is_slew_times_loop_delay(params):
    data = quiet(params).to_dict()
    data["pump_dn_a"] = list(data["pump_up_a"])
    data["hold_drift_v_per_s"] = 0.0
    params = Parameters.from_dict(data)
    calibration = calibrate(params, 1.6e9)
    plant = calibration.plant
    for _ in range(400):
        plant.divided_cycle(band=calibration.band, trim=calibration.trim)
    steps = [plant.divided_cycle(band=calibration.band, trim=calibration.trim) for _ in range(200)]
    free = np.array([s.free_hz for s in steps])
    period = np.mean([s.period_s for s in steps])
    gain = abs(plant.curves[calibration.band](plant.vctrl + 1e-3) - plant.curves[calibration.band](plant.vctrl)) / 1e-3
    slew = gain * params.pump_up_a[1] * 4 / 1.6e9 / params.cf_f / period
    assert np.ptp(free) == pytest.approx(slew * period, rel=0.15)


def test_presence_samplers_differ_with_the_clock_and_agree_without(params):
    plant, band, _ = detuned_plant(params, 0.0)
    steps = [plant.divided_cycle(band=band, hold=True) for _ in range(50)]
    assert all(s.present_a != s.present_b for s in steps[10:])
    plant.clock_present = False
    steps = [plant.divided_cycle(band=band, hold=True) for _ in range(20)]
    assert all(s.present_a == s.present_b for s in steps)


def test_gray_count_flags_only_a_full_turn():
    turn = [(1, 1), (1, 0), (0, 0), (0, 1)]
    gray = GrayCount()
    flags = [gray.update(*turn[k % 4])[0] for k in range(5)]
    assert flags == [0, 0, 0, 0, 1]
    gray = GrayCount()
    flags = [gray.update(*turn[-k % 4])[0] for k in range(5)]
    assert flags == [0, 0, 0, 0, -1]
    gray = GrayCount()
    wobble = [turn[k] for k in (0, 1, 2, 1, 0, 1, 2, 1, 2, 1)]
    assert all(gray.update(*sample)[0] == 0 for sample in wobble)


def test_gray_count_takes_jumps_in_the_last_direction():
    turn = [(1, 1), (1, 0), (0, 0), (0, 1)]
    gray = GrayCount()
    results = [gray.update(*turn[k % 4]) for k in (0, 1, 3)]
    assert results[-1] == (0, True, True)
    assert gray.update(*turn[0]) == (1, False, True)
    gray = GrayCount()
    results = [gray.update(*turn[k % 4]) for k in (0, 3, 1)]
    assert results[-1][:2] == (0, True)
    assert gray.update(*turn[0])[0] == -1


# Calibration

def test_calibration_centres_the_ring(params):
    for fin in (1.2e9, 1.6e9):
        calibration = calibrate(params, fin)
        assert not calibration.cal_fail, calibration.reason
        plant = calibration.plant
        half, shift = plant.injection(True)
        centre = plant.off_hz(calibration.band, calibration.vctrl_centre) * shift
        assert abs(centre - fin / 4) < 0.1 * half
        assert calibration.edges_packets > 0
        assert calibration.asym_counts == pytest.approx(-target_count(fin) * params.at("inj_shift_pct", fin) / 100, abs=1.5)


def test_calibration_fails_for_an_unreachable_target(params):
    calibration = calibrate(params, 1.6e9, target=4000)
    assert calibration.cal_fail
    assert calibration.reason


def test_target_count():
    assert target_count(1.6e9) == 512
    assert target_count(1.2e9) == 384


# Figures

def test_settling_time_finds_the_last_excursion():
    times = np.arange(100) * 1e-8
    phases = np.where(times < 3e-7, 40.0, 0.0) + 0.2 * np.sin(np.arange(100))
    slips = np.zeros(100, dtype=int)
    assert settling_time(times, phases, slips, 2e-7) == pytest.approx(2.9e-7)
    slips[50] = 1
    assert settling_time(times, phases, slips, 2e-7) == pytest.approx(5.0e-7)
    drifting = phases + np.linspace(0, 100, 100)
    assert settling_time(times, drifting, slips, 2e-7) is None
    locked = np.ones(100, dtype=bool)
    locked[60] = False
    assert settling_time(times, phases, slips, 2e-7, locked=locked) == pytest.approx(6.0e-7)
    locked[90] = False
    assert settling_time(times, phases, slips, 2e-7, locked=locked) is None
    slips[95] = -1
    assert settling_time(times, phases, slips, 2e-7) is None
    with pytest.raises(ModelError):
        settling_time(times[:-1], phases, slips, 2e-7)
    with pytest.raises(ModelError):
        settling_time(times, np.full(100, np.nan), slips, 2e-7)


def test_settling_needs_the_sampler_to_toggle():
    times = np.arange(200) * 1e-8
    slips = np.zeros(200, dtype=int)
    dither = np.where(np.arange(200) % 2 == 0, 0.5, -0.5)
    toggling = (np.arange(200) % 2).astype(int)
    assert settling_time(times, dither, slips, 6.4e-7, samples=toggling) == pytest.approx(0.0)

    # A steady drift of 4 degrees over the final window with a sampler that never changes
    ramp = np.linspace(0.0, 8.0, 200)
    stuck = np.zeros(200, dtype=int)
    assert settling_time(times, ramp, slips, 6.4e-7) is not None
    assert settling_time(times, ramp, slips, 6.4e-7, samples=stuck) is None

    # Seven toggles in 64 cycles is one short of LOCKED's rule, eight is enough
    sparse = np.zeros(200, dtype=int)
    for count, expected in ((7, None), (8, 0.0)):
        sparse[:] = 0
        sparse[-64:][:count + 1] = np.arange(count + 1) % 2
        sparse[-64:][count + 1:] = count % 2
        result = settling_time(times, dither, slips, 6.35e-7, samples=sparse)
        assert result == (None if expected is None else pytest.approx(expected))
    with pytest.raises(ModelError):
        settling_time(times, dither, slips, 6.4e-7, samples=np.full(200, 2))
    with pytest.raises(ModelError):
        settling_time(times, dither, slips, 6.4e-7, samples=toggling[:-1])


def test_fine_step_converges_with_a_strong_pump(params):
    data = params.to_dict()
    data["pump_up_a"] = [6 * current for current in data["pump_up_a"]]
    data["pump_dn_a"] = [6 * current for current in data["pump_dn_a"]]
    strong = Parameters.from_dict(data)
    for fin in (1.2e9, 1.6e9):
        calibration = calibrate(strong, fin)
        assert not calibration.cal_fail, calibration.reason
        assert calibration.counts["band_search"]


def test_tracking_span_covers_a_walk_across_the_lock_width(params):
    calibration = calibrate(params, 1.6e9)
    assert not calibration.cal_fail, calibration.reason
    cycle = 4 * 8 / 1.6e9
    assert tracking_span(calibration) == pytest.approx(max(6e-6, 2 * calibration.edges_packets * cycle))
    assert tracking_span(calibration, shortest=1e-3) == pytest.approx(1e-3)


def test_tracking_record_is_one_point_a_ring_cycle(params):
    calibration = calibrate(params, 1.6e9)
    times, psi = tracking_record(calibration, span_s=2e-6, settle_s=1e-6)
    assert times.shape == psi.shape
    assert np.all(np.diff(times) > 0)
    assert np.median(np.diff(times)) == pytest.approx(4 / 1.6e9, rel=0.01)
    assert times[-1] >= 2e-6
    assert np.ptp(psi) < math.radians(10.0)


def test_bandwidth_of_a_first_order_response():
    corner = 1.3e6
    found = bandwidth_3db(lambda f: 1 / math.sqrt(1 + (f / corner) ** 2))
    assert found == pytest.approx(corner, rel=0.02)
    with pytest.raises(ModelError):
        bandwidth_3db(lambda f: 0.1)


def first_order(times, tau, size=45.0, delay=0.0):
    return np.where(times > delay, size * (1 - np.exp(-(times - delay) / tau)), 0.0)


def expected_rms(tau_model, tau_tran):
    grid = np.linspace(0, 2 * tau_tran, 200001)
    difference = np.exp(-grid / tau_tran) - np.exp(-grid / tau_model)
    return 100 * math.sqrt(np.mean(difference ** 2))


def test_agreement_of_identical_and_scaled_responses():
    times = np.linspace(-5e-9, 100e-9, 2000)
    response = first_order(times, 8e-9)
    assert agreement_pct(times, response, times, response) == pytest.approx(0.0, abs=1e-9)
    assert agreement_pct(times, 2 * response + 30, times, response) == pytest.approx(0.0, abs=1e-9)
    other = np.linspace(-5e-9, 100e-9, 777)
    assert agreement_pct(other, first_order(other, 8e-9), times, response) == pytest.approx(0.0, abs=0.05)


def test_agreement_of_slower_and_shifted_responses_in_both_orders():
    times = np.linspace(-5e-9, 200e-9, 8001)
    fast, slow = first_order(times, 8e-9), first_order(times, 16e-9)
    assert agreement_pct(times, slow, times, fast) == pytest.approx(expected_rms(16e-9, 8e-9), rel=0.01)
    assert agreement_pct(times, fast, times, slow) == pytest.approx(expected_rms(8e-9, 16e-9), rel=0.01)
    assert expected_rms(16e-9, 8e-9) != pytest.approx(expected_rms(8e-9, 16e-9), rel=0.05)
    late = first_order(times, 8e-9, delay=4e-9)
    assert 20 < agreement_pct(times, late, times, fast) < 40


def test_agreement_rejects_broken_responses():
    times = np.linspace(-5e-9, 100e-9, 500)
    good = first_order(times, 8e-9)
    with pytest.raises(ModelError):
        agreement_pct(times[:-1], good, times, good)
    with pytest.raises(ModelError):
        agreement_pct(times, np.where(times > 50e-9, np.nan, good), times, good)
    with pytest.raises(ModelError):
        agreement_pct(times[::-1], good, times, good)
    with pytest.raises(ModelError):
        agreement_pct(times, good, times, np.zeros_like(good))
    with pytest.raises(ModelError):
        agreement_pct(times[:50], good[:50], times, good)


def test_asymmetry_direction():
    assert edge_direction(-1.5, 2.5, 0.1) == 1
    assert edge_direction(-2.5, 1.5, 0.1) == -1
    assert edge_direction(-2.0, 2.05, 0.1) == 0
    with pytest.raises(ModelError):
        edge_direction(2.5, -1.5, 0.1)
    with pytest.raises(ModelError):
        edge_direction(float("nan"), 2.5, 0.1)
    assert asymmetry_match(0.4, 1) == 1
    assert asymmetry_match(-0.4, 1) == 0
    assert asymmetry_match(-0.4, -1) == 1
    assert asymmetry_match(0.4, -1) == 0
    assert asymmetry_match(0.4, 0) == 0
    with pytest.raises(ModelError):
        asymmetry_match(0.4, 2)
    with pytest.raises(ModelError):
        asymmetry_match(float("nan"), 1)


def test_transistor_direction_from_held_sides():
    assert modelbench.transistor_direction({"below": True, "above": False}) == -1
    assert modelbench.transistor_direction({"below": False, "above": True}) == 1
    assert modelbench.transistor_direction({"below": True, "above": True}) == 0
    assert modelbench.transistor_direction({"below": False, "above": False}) == 0


def test_worst_in_both_orders():
    assert worst([0.8, 1.9]) == 1.9
    assert worst([1.9, 0.8]) == 1.9
    assert worst([0.8, None]) == math.inf
    assert worst([float("nan"), 0.8]) == math.inf
    with pytest.raises(ModelError):
        worst([])


# Parameter files

def test_corner_files_load_and_name_their_runs():
    for corner in ("tt", "ss", "ff"):
        params = Parameters.load(CASES / f"model_{corner}.json")
        assert params.corner == corner
        assert params.run


def test_broken_parameter_files_fail(tmp_path, params):
    with pytest.raises(ModelError):
        Parameters.load(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(ModelError):
        Parameters.load(garbled)
    data = params.to_dict()
    del data["cf_f"]
    with pytest.raises(ModelError):
        Parameters.from_dict(data)
    data = params.to_dict()
    data["band_hz"] = data["band_hz"][:7]
    with pytest.raises(ModelError):
        Parameters.from_dict(data)
    data = params.to_dict()
    data["eta"] = [0.0, 0.05]
    with pytest.raises(ModelError):
        Parameters.from_dict(data)
    data = params.to_dict()
    data["run"] = {}
    with pytest.raises(ModelError):
        Parameters.from_dict(data)
    path = tmp_path / "nan.json"
    data = params.to_dict()
    data["aperture_ps"] = "NaN"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        Parameters.load(path)


# Model bench measurements

from alnyx import modelbench  # noqa: E402
from alnyx.measure import MeasureError  # noqa: E402

TOP_TEXT = """* top
.subckt ipd S1P S1N S2P S2N RXP RXN VBN EN DIV4 TRIM0 TRIM1
+ Q QB VDD VSS
.ends
.subckt bbpd CKA CKB DIN TRIM0 TRIM1 Q QB VDD VSS
.ends
.subckt charge_pump UP DN WIN HOLD FORCE FDIR PRESET ICP0 ICP1 NBIAS VCTRL VDD VSS
.ends
.subckt top A B
Xtrack s1p s1n s2p s2n rxp rxn vbn tap1 VDD t0 t1 {q} {qb} VDD VSS ipd
Xpres tap4 tap4 rep VSS VSS sample pab VDD VSS bbpd
Xcp sample sampleb win hold force fdir preset icp0 icp1
+ nbias vctrl VDD VSS charge_pump
.ends
"""


def test_ports_and_sampler_wiring(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(TOP_TEXT.format(q="sample", qb="sampleb"))
    assert modelbench.subckt_ports(path, "ipd")[-4:] == ["Q", "QB", "VDD", "VSS"]
    assert modelbench.sampler_wiring(path, top=path) == {"UP": "Q", "DN": "QB"}
    path.write_text(TOP_TEXT.format(q="sampleb", qb="sample"))
    assert modelbench.sampler_wiring(path, top=path) == {"UP": "QB", "DN": "Q"}
    path.write_text(TOP_TEXT.format(q="other", qb="sampleb"))
    with pytest.raises(modelbench.BenchError):
        modelbench.sampler_wiring(path, top=path)
    with pytest.raises(modelbench.BenchError):
        modelbench.subckt_ports(path, "ring")


def test_pulled_frequency_over_whole_turns():
    fin, ring = 1.6e9, 380e6
    times = np.arange(0, 30e-9, 1 / ring)
    phases = (360.0 * (fin - 4 * ring) * times + 17.0) % 360.0 - 180.0
    assert modelbench.pulled_frequency(times, phases, fin) == pytest.approx(ring, rel=1e-9)
    ring = 420e6
    times = np.arange(0, 30e-9, 1 / ring)
    phases = (360.0 * (fin - 4 * ring) * times) % 360.0 - 180.0
    assert modelbench.pulled_frequency(times, phases, fin) == pytest.approx(ring, rel=1e-9)
    with pytest.raises(MeasureError):
        modelbench.pulled_frequency(times[:20], np.zeros(20), fin)


def test_blend_lag_both_signs_and_presence_phase():
    period = 2.5e-9
    fin = 4 / period
    falls = np.arange(40) / fin + 0.3e-9
    blend = np.arange(10) * period + 0.3e-9 + 3e-12
    assert modelbench.blend_lag(blend, falls, 0, 30e-9) == pytest.approx(3e-12, abs=1e-16)
    blend = np.arange(10) * period + 0.3e-9 - 25e-12
    assert modelbench.blend_lag(blend, falls, 0, 30e-9) == pytest.approx(-25e-12, abs=1e-16)
    with pytest.raises(MeasureError):
        modelbench.blend_lag(blend, falls, 0, 3e-9)
    with pytest.raises(MeasureError):
        modelbench.blend_lag(blend, np.array([]), 0, 30e-9)
    data = np.arange(60) / fin
    clocks = np.arange(10) * period + 100 / 360 / fin
    assert modelbench.presence_phase(clocks, data, 0, 30e-9, fin) == pytest.approx(100.0, abs=1e-6)
    clocks = np.arange(10) * period + 300 / 360 / fin
    assert modelbench.presence_phase(clocks, data, 0, 30e-9, fin) == pytest.approx(300.0, abs=1e-6)


def stage_waves(lag_s, step_s=0.0, period=2.5e-9, sample=12.5e-12, stop=40e-9):
    """Stage 1 and 2 outputs and the receiver output whose blend lags its falling crossing by lag_s.

    The stages run step_s faster a ring period than the receiver, so the lag
    falls by step_s a cycle.
    """
    t = np.arange(0, stop, sample)
    fin = 4 / period
    receiver = np.cos(2 * np.pi * fin * t)
    blend_at = 0.25 / fin + lag_s
    angle = 2 * np.pi * (t - blend_at) / (period - step_s)
    s1, s2 = np.sin(angle + np.pi / 8), np.sin(angle - np.pi / 8)
    return {"time": t, "v(s1p)": 1.2 + s1 / 2, "v(s1n)": 1.2 - s1 / 2, "v(s2p)": 1.2 + s2 / 2,
            "v(s2n)": 1.2 - s2 / 2, "v(rxp)": 1.3 + receiver / 4, "v(rxn)": 1.3 - receiver / 4}


@pytest.mark.parametrize("origin", [1.0e-9, 1.7e-9])
def test_common_ripple_of_a_known_wave(origin):
    t = np.arange(0, 40e-9, 10e-12)
    cycles = (t - origin) * 4e8
    common = 1.2 + 0.04 * np.cos(2 * np.pi * 4 * cycles) - 0.015 * np.sin(2 * np.pi * 2 * cycles)
    mean, terms = modelbench.common_ripple(t, common, origin, 4e8)
    found = {h: (c, s) for h, c, s in terms}
    assert mean == pytest.approx(1.2, abs=1e-6)
    assert found[4] == pytest.approx((0.04, 0.0), abs=1e-6)
    assert found[2] == pytest.approx((0.0, -0.015), abs=1e-6)
    assert found[6] == pytest.approx((0.0, 0.0), abs=1e-6)
    expression = modelbench.ripple_expression([mean, terms], "x")
    assert "+0.040000*cos(6.283185307179586*4*(x))" in expression


def test_common_ripple_needs_points():
    with pytest.raises(MeasureError):
        modelbench.common_ripple(np.arange(10) * 1e-10, np.ones(10), 0.0, 4e8)


@pytest.mark.parametrize("lag", [20e-12, -35e-12])
def test_blend_edges_of_known_waves(lag):
    blend, receiver = modelbench.blend_edges(stage_waves(lag))
    assert modelbench.blend_lag(blend, receiver, 2e-9, 30e-9) == pytest.approx(lag, abs=0.2e-12)


def latch_table(flip_ps, late_level, chatter=None):
    """A ramp from +10 ps down by 1 ps a cycle, with Q set after each blend crossing by the lag's side of flip_ps."""
    period = 2.5e-9
    waves = stage_waves(10e-12, 1e-12, period)
    t = waves["time"]
    blend, receiver = modelbench.blend_edges(waves)
    level = np.zeros_like(t)
    for index, edge in enumerate(blend):
        lag = 1e12 * modelbench.blend_lag(np.array([edge] * 4), receiver, 0, 1)
        late = lag > flip_ps if chatter is None or index != chatter else lag <= flip_ps
        level[t > edge] = 1.8 if late == bool(late_level) else 0.0
    table = {"time": t, "v(w_q)": level}
    table.update({key.replace("v(", "v(w_"): value for key, value in waves.items() if key != "time"})
    return table, 1 / period


@pytest.mark.parametrize("flip, late_level", [(2.3, 1), (-2.6, 0)])
def test_latch_ramp_finds_the_flip(flip, late_level):
    table, ring_hz = latch_table(flip, late_level)
    ramp = modelbench.LatchRamp("w", 128, 10.0, 1.0, 12)
    low, high, start = ramp.flip(table, ring_hz, 1.8, 1e-9)
    print(f"flip {flip:+.1f} ps found between {low:+.2f} and {high:+.2f} ps, Q {start} for a late blend")
    assert low == pytest.approx(flip, abs=0.5)
    assert high == pytest.approx(flip, abs=0.5)
    assert start == late_level


@pytest.mark.parametrize("set_start, shift", [(13.0, -3.0), (7.5, 2.5)])
def test_latch_ramp_shift_from_its_set_start(set_start, shift):
    table, ring_hz = latch_table(2.3, 1)
    waves = {"time": table["time"], **{key.replace("w_", ""): value for key, value in table.items() if key != "time"}}
    blend, _ = modelbench.blend_edges(waves)
    ramp = modelbench.LatchRamp("w", 128, set_start, 1.0, 12)
    ramp.origin = blend[0]
    assert ramp.flip_and_shift(table, ring_hz, 1.8, 1e-9)[3] == pytest.approx(shift, abs=0.2)
    assert modelbench.LatchRamp("w", 128, set_start, 1.0, 12).flip_and_shift(table, ring_hz, 1.8, 1e-9)[3] is None


def test_latch_ramp_widens_for_chatter_and_fails_without_a_flip():
    table, ring_hz = latch_table(2.3, 1, chatter=9)
    ramp = modelbench.LatchRamp("w", 128, 10.0, 1.0, 12)
    low, high, _ = ramp.flip(table, ring_hz, 1.8, 1e-9)
    assert high - low > 1.0
    table["v(w_q)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        ramp.flip(table, ring_hz, 1.8, 1e-9)


def adler_result(half=0.024, shift=-0.007, centre_psi=40.0, offset=4.0, slope=2.5, free=400e6):
    """A lock run's measurements made from the model's own equations."""
    injected = free * (1 + shift)
    result = {"free_hz": free}
    for name, side in (("far_high", 1), ("far_low", -1)):
        fin = 4 * injected * (1 + side * 0.15)
        target = fin / 4
        result[f"{name}_fin"] = fin
        result[f"{name}_hz"] = target - side * math.sqrt((target - injected) ** 2 - (half * target) ** 2)
    for name, share in (("held_low", 0.5), ("held_high", -0.2)):
        detune = share * half
        fin = 4 * injected / (1 + detune)
        result[f"{name}_fin"] = fin
        result[f"{name}_psi"] = centre_psi + math.degrees(math.asin(-detune / half))
        result[f"{name}_lag_ps"] = offset + slope * 100 * detune
        result[f"{name}_presence"] = (result[f"{name}_psi"] - centre_psi + 95.0) % 360
    return result


def test_lock_fit_recovers_the_adler_parameters():
    fit = modelbench.fit_lock(adler_result())
    assert fit["shift"] == pytest.approx(-0.007, rel=1e-6)
    assert fit["half"] == pytest.approx(0.024, rel=1e-6)
    assert fit["centre_psi"] == pytest.approx(40.0, abs=1e-6)
    assert fit["ring_offset_ps"] == pytest.approx(4.0, rel=1e-6)
    assert fit["ring_slope_ps_per_pct"] == pytest.approx(2.5, rel=1e-6)
    assert fit["presence_phase_deg"] == pytest.approx(95.0, abs=1e-6)
    wide = modelbench.fit_lock(adler_result(half=0.048, slope=-1.0))
    assert wide["half"] == pytest.approx(0.048, rel=1e-6)
    assert wide["ring_slope_ps_per_pct"] == pytest.approx(-1.0, rel=1e-6)


def test_lock_fit_rejects_a_phase_that_moves_the_wrong_way():
    result = adler_result()
    result["held_low_psi"], result["held_high_psi"] = result["held_high_psi"], result["held_low_psi"]
    with pytest.raises(MeasureError):
        modelbench.fit_lock(result)


def test_band_table_scales_unmeasured_bands():
    survey = [800e6, 650e6, 550e6, 470e6, 400e6, 350e6, 310e6, 280e6]
    detail = {4: {0.75: 460e6, 0.85: 340e6, 0.9: 300e6, 0.95: None, 1.0: None},
              7: {0.75: 330e6, 0.85: 240e6, 0.9: 200e6, 0.95: 170e6, 1.0: 150e6}}
    points, curves = modelbench.band_table(survey, detail)
    assert points == [0.75, 0.8, 0.85, 0.9, 0.95, 1.0]
    assert curves[4] == [460e6, 400e6, 340e6, 300e6, None, None]
    assert curves[2][0] == pytest.approx(460e6 * 550 / 400)
    assert curves[2][-1] is None
    assert curves[6][-1] == pytest.approx(150e6 * 310 / 280)
    points, curves = modelbench.band_table(survey, detail, survey_v=0.87)
    assert points == [0.75, 0.85, 0.87, 0.9, 0.95, 1.0]
    assert curves[4] == [460e6, 340e6, 400e6, 300e6, None, None]
    survey[3] = None
    with pytest.raises(MeasureError):
        modelbench.band_table(survey, detail)


def test_polarities_close_the_loop_only_when_they_agree(params):
    data = params.to_dict()
    data["sample_late"], data["pump_sign"] = 0, -1
    inverted = Parameters.from_dict(data)
    calibration = calibrate(inverted, 1.6e9)
    assert not calibration.cal_fail, calibration.reason
    assert model_lock(calibration) < 6e-6
    data["pump_sign"] = 1
    swapped = Parameters.from_dict(data)
    calibration = calibrate(swapped, 1.6e9)
    assert not calibration.cal_fail, calibration.reason
    assert model_lock(calibration) == math.inf


def model_lock(calibration):
    from alnyx.model import track_lock_time
    return max(track_lock_time(calibration, side, 45.0) for side in (0.003, -0.003))


def test_phase_step_settles_with_the_m_times_corner(params):
    from alnyx.model import phase_step_response
    params = quiet(params)
    calibration = calibrate(params, 1.6e9)
    times, phase = phase_step_response(calibration)
    assert np.all(np.diff(times) > 0)
    assert abs(phase[times <= 0]).max() < 2.0
    assert phase[-1] == pytest.approx(45.0, abs=2.0)
    half = params.half_lock_hz(1.6e9)
    tau = 1 / (2 * math.pi * 4 * half)
    reached = times[np.flatnonzero((times > 0) & (phase >= 45 * (1 - math.exp(-1))))[0]]
    assert tau / 2 < reached < 2 * tau
    assert agreement_pct(times, phase, times, phase) == pytest.approx(0.0, abs=1e-9)


def test_phase_step_with_the_pump_held_stays_at_the_centre(params):
    from alnyx.model import phase_step_response
    params = quiet(params)
    calibration = calibrate(params, 1.6e9)
    vctrl = calibration.vctrl_centre
    times, phase = phase_step_response(calibration, hold=True)
    assert calibration.plant.vctrl == pytest.approx(vctrl, abs=1e-4)
    assert phase[-1] == pytest.approx(45.0, abs=1.0)
    half = params.half_lock_hz(1.6e9)
    tau = 1 / (2 * math.pi * 4 * half)
    reached = times[np.flatnonzero((times > 0) & (phase >= 45 * (1 - math.exp(-1))))[0]]
    assert tau / 2 < reached < 2 * tau


def test_detector_noise_adds_its_sources():
    class Estimate:
        details = {"receiver_edge_jitter_s": 0.4e-12}
        parts_ps = {"ring_thermal": 2.0, "ring_flicker": 1.0, "receiver": 0.5, "buffer": 0.6, "vctrl": 0.1}

    assert modelbench.detector_noise_ps(0.5, Estimate()) == pytest.approx(math.sqrt(0.25 + 0.16 + 4 + 1))
    Estimate.parts_ps = dict(Estimate.parts_ps, ring_thermal=1.0, ring_flicker=2.0)
    assert modelbench.detector_noise_ps(0.5, Estimate()) == pytest.approx(math.sqrt(0.25 + 0.16 + 1 + 4))
    Estimate.details = {"receiver_edge_jitter_s": float("nan")}
    with pytest.raises(MeasureError):
        modelbench.detector_noise_ps(0.5, Estimate())


RING_TOP = """* top
.subckt alnyx CKP CKN TRIM0 TRIM1 SAMPLE VDD VSS
Xring rxp vcm s1p s1n s2p s2n s3p s3n s4p s4n vbn VDD VSS ring
Xph0 s1p s1n PH0 tap0 VDD VSS clkbuf
Xtrack s1p s1n s2p s2n s3p s3n rxp rxn vbn tap2 VDD TRIM0 TRIM1 SAMPLE sampleb VDD VSS ipd
XD4P VDD s4p d4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XD4T d4 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
Xcp sampleb SAMPLE win vctrl VDD VSS charge_pump
Cw_s1 s1p VSS 3f $ 20 um
Cw_up SAMPLE VSS 7.5f $ 50 um
Cw_win win VSS 7.5f $ 50 um
.ends alnyx
"""


def test_ring_node_loads_take_the_detector_and_its_dummies(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(RING_TOP)
    lines = modelbench.ring_node_loads(path)
    print("\n".join(lines))
    assert lines[0] == "Xloadtrack s1p s1n s2p s2n s3p s3n rxp rxn vbn tap2 vdd 0 vdd det_sample det_sampleb vdd 0 ipd"
    assert "XloadD4T det_d4 vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5" in lines
    assert not any("charge_pump" in line or "clkbuf" in line or " ring" in line for line in lines)
    assert "Cloadw_up det_sample 0 7.5f $ route in the top level" in lines
    assert not any("win" in line for line in lines)


def test_ring_node_loads_need_the_detector(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(RING_TOP.replace("ipd\n", "other\n", 1))
    with pytest.raises(modelbench.BenchError):
        modelbench.ring_node_loads(path)


def test_preset_level_once_settled():
    print("a preset that settles from VDD with a 37 ns constant reads its final level; one still moving fails")
    t = np.linspace(0.0, 400e-9, 4001)
    v = 0.778 + (1.8 - 0.778) * np.exp(-t / 37e-9)
    assert modelbench.preset_level(t, v, 1.8) == pytest.approx(0.778, abs=1e-4)
    assert modelbench.preset_level(t, 1.8 - v, 1.8) == pytest.approx(1.8 - 0.778, abs=1e-4)
    slow = 0.778 + (1.8 - 0.778) * np.exp(-t / 150e-9)
    with pytest.raises(MeasureError):
        modelbench.preset_level(t, slow, 1.8)


def test_preset_level_rejects_broken_records():
    print("a short, ragged or NaN preset record, or one left at a rail, fails")
    t = np.linspace(0.0, 400e-9, 4001)
    v = np.full_like(t, 0.78)
    with pytest.raises(MeasureError):
        modelbench.preset_level(t[:10], v[:10], 1.8)
    with pytest.raises(MeasureError):
        modelbench.preset_level(t, v[:-1], 1.8)
    broken = v.copy()
    broken[7] = np.nan
    with pytest.raises(MeasureError):
        modelbench.preset_level(t, broken, 1.8)
    with pytest.raises(MeasureError):
        modelbench.preset_level(t, np.full_like(t, 1.8), 1.8)


def test_extended_solve_inverts_the_curve_beyond_its_ends():
    print("below the first point and above the last the curve's own extension is inverted, never past a stop")
    curve = BandCurve([0.75, 0.85, 0.95], [450e6, 350e6, 250e6])
    assert curve.solve_extended(400e6) == pytest.approx(curve.solve(400e6))
    below = curve.solve_extended(460e6)
    assert below == pytest.approx(0.74)
    assert curve(below) == pytest.approx(460e6)
    above = curve.solve_extended(240e6)
    assert above == pytest.approx(0.96)
    assert curve(above) == pytest.approx(240e6)
    stopped = BandCurve([0.75, 0.85, 0.95], [450e6, 350e6, None])
    assert stopped.solve_extended(340e6) is None
    assert stopped.solve_extended(470e6) == pytest.approx(0.73)


def test_extended_solve_of_a_two_point_curve_reaches_both_sides():
    print("with two points both ends are one segment, and the extension still reaches past either point")
    curve = BandCurve([0.75, 0.85], [450e6, 350e6])
    assert curve.solve_extended(460e6) == pytest.approx(0.74)
    assert curve.solve_extended(340e6) == pytest.approx(0.86)


def test_detail_points_keep_clear_of_the_survey():
    print("a detail point within 20 mV of the survey moves to the spare 0.8 V, and the others stay")
    assert modelbench.detail_points(0.81) == (0.75, 0.85, 0.9, 0.95, 1.0)
    assert modelbench.detail_points(0.7754) == (0.75, 0.85, 0.9, 0.95, 1.0)
    assert modelbench.detail_points(0.8486) == (0.75, 0.8, 0.9, 0.95, 1.0)
    assert modelbench.detail_points(0.745) == (0.8, 0.85, 0.9, 0.95, 1.0)
    assert modelbench.detail_points(0.9) == (0.75, 0.8, 0.85, 0.95, 1.0)
