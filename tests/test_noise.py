"""Phase-noise arithmetic and ISF extraction on signals with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from alnyx import noise
from alnyx.measure import crossings
from alnyx.noise import (
    NoiseError,
    NoiseEstimate,
    dbc,
    fit_white_flicker,
    folded,
    injection_highpass,
    injection_lowpass,
    isf_from_shifts,
    jitter_rms,
    kick_positions,
    kick_shifts,
    louder,
    read_columns,
    read_printed,
    read_spectra,
    ring_phase_noise,
    subckt_ports,
    wander_jitter,
    worst,
)

CASES = Path(__file__).parent / "cases"
PERIOD = 2.5e-9
CHARGE = 0.5e-15


def known_isf(x):
    return 1.2e13 * np.sin(2 * np.pi * x + 0.3) + 2.0e12


def kicked_sinusoid(kicks=24, points_per_cycle=400):
    """A four-phase differential oscillation whose phase steps by the known ISF at every kick."""
    times = 4e-9 + (3 + 2 * np.arange(kicks) + np.arange(kicks) / kicks) * PERIOD
    positions, steps = [], []
    for moment in times:
        positions.append((moment / PERIOD + sum(steps) / (2 * np.pi)) % 1.0)
        steps.append(known_isf(positions[-1]) * CHARGE)
    positions, steps = np.array(positions), np.array(steps)
    stop = times[-1] + 3 * PERIOD
    t = np.arange(0, stop, PERIOD / points_per_cycle)
    phase = 2 * np.pi * t / PERIOD + np.array([steps[times < moment].sum() for moment in t])
    series = []
    for stage in range(4):
        wave = np.sin(phase - stage * np.pi / 4)
        for edge in ("rise", "fall"):
            series.append(crossings(t, wave, edge=edge, hysteresis=0.1))
    return series, times, positions


def test_isf_from_a_kicked_sinusoid():
    print("fitting 24 kicks of a synthetic oscillation")
    series, times, positions = kicked_sinusoid()
    period, shifts, residual = kick_shifts(series, times, PERIOD, PERIOD / 25, PERIOD)
    isf = isf_from_shifts(shifts, period, CHARGE)
    found = kick_positions(series[0], times, period)
    assert period == pytest.approx(PERIOD, rel=1e-5)
    assert np.allclose(found, positions, atol=1e-3)
    assert np.allclose(isf, known_isf(positions), rtol=0, atol=0.01 * 1.2e13)
    assert residual < 1e-14


def test_isf_with_the_recovery_window_of_the_bench():
    series, times, positions = kicked_sinusoid()
    period, shifts, _ = kick_shifts(series, times, PERIOD, PERIOD / 25, noise.RECOVERY_PERIODS * PERIOD)
    isf = isf_from_shifts(shifts, period, CHARGE)
    assert np.allclose(isf, known_isf(positions), rtol=0, atol=0.01 * 1.2e13)


def test_later_edges_are_a_negative_phase_shift():
    assert isf_from_shifts([1e-12], PERIOD, CHARGE)[0] < 0
    assert isf_from_shifts([-1e-12], PERIOD, CHARGE)[0] > 0


def test_a_kick_with_no_edges_after_it_fails():
    series, times, _ = kicked_sinusoid()
    cut = [edges[edges < times[-1]] for edges in series]
    with pytest.raises(NoiseError):
        kick_shifts(cut, times, PERIOD, PERIOD / 25, PERIOD)


def test_no_edges_fails():
    with pytest.raises(NoiseError):
        kick_shifts([np.array([])] * 8, [1e-9], PERIOD, PERIOD / 25, PERIOD)


def test_flat_phase_noise_integrates_to_the_closed_form():
    frequency = np.logspace(4, np.log10(150e6), 401)
    f_out = 400e6
    expected = np.sqrt(2 * 1e-10 * (150e6 - 1e4)) / (2 * np.pi * f_out)
    assert jitter_rms(frequency, np.full_like(frequency, -100.0), f_out) == pytest.approx(expected, rel=1e-9)
    assert jitter_rms(frequency, np.full_like(frequency, -97.0), f_out) == pytest.approx(np.sqrt(2) * expected, rel=1e-3)


def test_band_edges_clip_the_integral():
    frequency = np.logspace(3, 9, 601)
    narrow = jitter_rms(frequency, np.full_like(frequency, -100.0), 300e6, start=1e6, stop=2e6)
    assert narrow == pytest.approx(np.sqrt(2 * 1e-10 * 1e6) / (2 * np.pi * 300e6), rel=1e-9)


def test_injection_highpass_of_white_frequency_noise():
    corner = 16e6
    frequency = np.logspace(4, np.log10(150e6), 4001)
    strength = 1e3
    phase = strength / frequency**2 * injection_highpass(frequency, corner)
    expected = np.sqrt(strength / corner * (np.arctan(150e6 / corner) - np.arctan(1e4 / corner))) / (2 * np.pi * 400e6)
    assert jitter_rms(frequency, dbc(phase), 400e6) == pytest.approx(expected, rel=1e-3)


def test_injection_lowpass_of_flat_input_jitter():
    corner = 32e6
    frequency = np.logspace(4, np.log10(150e6), 4001)
    jitter_density = 1e-30
    phase = (2 * np.pi * 400e6) ** 2 * jitter_density * injection_lowpass(frequency, corner)
    expected = np.sqrt(jitter_density * corner * (np.arctan(150e6 / corner) - np.arctan(1e4 / corner)))
    assert jitter_rms(frequency, dbc(phase), 400e6) == pytest.approx(expected, rel=1e-3)
    assert injection_highpass(corner, corner) == pytest.approx(0.5)
    assert injection_lowpass(corner, corner) == pytest.approx(0.5)


def test_phase_noise_that_misses_the_band_fails():
    frequency = np.logspace(5, 8, 31)
    with pytest.raises(NoiseError):
        jitter_rms(frequency, np.full_like(frequency, -100.0), 400e6)


def test_broken_phase_noise_fails():
    frequency = np.logspace(4, np.log10(150e6), 11)
    with pytest.raises(NoiseError):
        jitter_rms(frequency, np.full(10, -100.0), 400e6)
    with pytest.raises(NoiseError):
        jitter_rms(frequency, np.where(frequency > 1e6, np.nan, -100.0), 400e6)
    with pytest.raises(NoiseError):
        jitter_rms(frequency[::-1], np.full_like(frequency, -100.0), 400e6)
    with pytest.raises(NoiseError):
        jitter_rms([], [], 400e6)


def test_folding_keeps_the_variance():
    source = np.logspace(3, 10, 701)
    density = 1e-16 / (1 + (source / 2e9) ** 2)
    variance = np.trapezoid(density, source)
    for alternating in (False, True):
        rate = 3.2e9
        grid = np.linspace(0, rate / 2, 200001)
        sampled = folded(grid, source, density, rate, alternating=alternating)
        assert np.trapezoid(sampled, grid) == pytest.approx(variance, rel=0.01)


def test_alternating_edges_turn_slow_noise_into_duty_error():
    source = np.logspace(3, 10, 701)
    slow = np.where(source < 1e7, 1e-14, 1e-30)
    at_100k = np.array([1e5])
    assert folded(at_100k, source, slow, 3.2e9)[0] == pytest.approx(1e-14, rel=1e-6)
    assert folded(at_100k, source, slow, 3.2e9, alternating=True)[0] < 1e-27


def test_folding_rejects_offsets_past_nyquist_and_bad_density():
    source = np.logspace(3, 10, 71)
    with pytest.raises(NoiseError):
        folded(np.array([2e9]), source, np.ones_like(source), 3.2e9)
    with pytest.raises(NoiseError):
        folded(np.array([1e6]), source, -np.ones_like(source), 3.2e9)


def test_white_and_flicker_are_recovered():
    frequency = np.logspace(3, 8, 51)
    white, flicker = fit_white_flicker(frequency, 4e-24 + 2e-17 / frequency)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(2e-17, rel=1e-6)


def test_white_only_fit_has_no_flicker():
    frequency = np.logspace(3, 8, 51)
    white, flicker = fit_white_flicker(frequency, np.full_like(frequency, 3e-24))
    assert white == pytest.approx(3e-24, rel=1e-6)
    assert flicker == pytest.approx(0.0, abs=1e-30)


def test_a_broken_noise_density_fails():
    with pytest.raises(NoiseError):
        fit_white_flicker(np.logspace(3, 8, 5), np.array([1e-24, 1e-24, 0.0, 1e-24, 1e-24]))
    with pytest.raises(NoiseError):
        fit_white_flicker(np.logspace(3, 8, 2), np.array([1e-24, 1e-24]))


def test_hajimiri_white_and_flicker_terms():
    frequency = np.array([1e6, 1e7])
    positions = np.arange(32) / 32
    h = np.full(32, 1e13)
    thermal, upconverted = ring_phase_noise(frequency, positions, h, positions, np.full(32, 1e-23), np.full(32, 1e-17))
    omega2 = (2 * np.pi * frequency) ** 2
    assert np.allclose(thermal, 8 * 1e26 * 1e-23 / omega2, rtol=1e-9)
    assert np.allclose(upconverted, 8 * 1e26 * 1e-17 / frequency / omega2, rtol=1e-9)

    # A symmetric ISF has no dc value, so flicker does not up-convert
    h = 1e13 * np.sin(2 * np.pi * positions)
    thermal, upconverted = ring_phase_noise(frequency, positions, h, positions, np.full(32, 1e-23), np.full(32, 1e-17))
    assert np.allclose(thermal, 8 * 0.5e26 * 1e-23 / omega2, rtol=1e-3)
    assert np.all(upconverted < 1e-6 * thermal)


def estimate_with(rj_ps, fin_hz=1.6e9):
    frequency = np.logspace(4, np.log10(150e6), 5)
    return NoiseEstimate(
        corner="tt", fin_hz=fin_hz, f_ring_hz=fin_hz / 4, half_lock_hz=16e6, track_bw_hz=2e6, rj_ps=rj_ps,
        parts_ps={"ring_thermal": rj_ps}, offsets_hz=frequency,
        spectra_dbc={"ring_thermal": -100.0 - np.arange(5), "total": -99.0 - np.arange(5)},
    )


def test_worst_picks_the_larger_in_both_orders():
    low, high = estimate_with(2.0, 1.2e9), estimate_with(3.0, 1.6e9)
    assert worst([low, high]) is high
    assert worst([high, low]) is high
    with pytest.raises(NoiseError):
        worst([])


def test_louder_picks_the_larger_in_both_orders():
    quiet, loud = np.full(4, 1e-24), np.full(4, 2e-24)
    assert louder({"up": quiet, "down": loud})[0] == "down"
    assert louder({"up": loud, "down": quiet})[0] == "up"
    with pytest.raises(NoiseError):
        louder({})


def test_spectra_survive_a_round_trip(tmp_path):
    result = estimate_with(2.5)
    path = result.write(tmp_path)
    frequency, spectra = read_spectra(path)
    assert np.allclose(frequency, result.offsets_hz, rtol=1e-6)
    assert np.allclose(spectra["total"], result.spectra_dbc["total"], atol=1e-3)
    assert result.figures()["rj_ps_1600mhz"] == 2.5


def test_good_spectra_file_reads():
    frequency, spectra = read_spectra(CASES / "noise_good.csv")
    assert list(spectra) == ["ring_thermal", "total"]
    assert spectra["total"][1] == -109.0
    assert frequency[-1] == 1e6


@pytest.mark.parametrize("name", ["noise_empty.csv", "noise_garbled.csv", "noise_ragged.csv", "noise_backwards.csv", "noise_missing.csv"])
def test_broken_spectra_files_fail(name):
    print(f"reading {name}")
    with pytest.raises(NoiseError):
        read_spectra(CASES / name)


def test_noise_tables():
    table = read_columns(CASES / "noise_table_good.txt", "frequency")
    assert table["onoise_spectrum"][0] == 2e-12
    for name in ["noise_table_nan.txt", "noise_empty.csv", "noise_missing.txt"]:
        with pytest.raises(NoiseError):
            read_columns(CASES / name, "frequency")
    with pytest.raises(NoiseError):
        read_columns(CASES / "noise_table_good.txt", "time")


def test_printed_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cnode = 9.04e-14\nother = 1\n")
    assert read_printed(log, "cnode") == pytest.approx(9.04e-14)
    with pytest.raises(NoiseError):
        read_printed(log, "cfilter")


def test_subcircuit_ports_across_a_continued_line():
    ports = subckt_ports(CASES / "noise_pump.spice", "charge_pump")
    assert ports == ["UP", "DN", "WIN", "HOLD", "FORCE", "FDIR", "PRESET", "ICP0", "ICP1", "NBIAS", "VCTRL", "VDD", "VSS"]
    with pytest.raises(NoiseError):
        subckt_ports(CASES / "noise_pump.spice", "ring")


# Tracking dither from a phase record

def dither_record(hz, amplitude=0.01, rate=400e6, points=40000):
    times = np.arange(points) / rate
    return times, amplitude * np.sin(2 * np.pi * hz * times + 0.3)


def test_dither_of_a_sine_in_the_band():
    times, psi = dither_record(1e6)
    expected = 0.01 / math.sqrt(2) / (2 * math.pi * 1.6e9)
    assert wander_jitter(times, psi, 1.6e9) == pytest.approx(expected, rel=1e-3)
    assert wander_jitter(times, 2 * psi, 1.2e9) == pytest.approx(2 * expected * 1.6 / 1.2, rel=1e-3)


def test_dither_outside_the_band_is_left_out():
    expected = 0.01 / math.sqrt(2) / (2 * math.pi * 1.6e9)
    slow_times, slow = dither_record(1e3)
    assert wander_jitter(slow_times, slow, 1.6e9) < 0.05 * expected
    fast_times, fast = dither_record(160e6)
    assert wander_jitter(fast_times, fast, 1.6e9) < 0.01 * expected
    inside_times, inside = dither_record(140e6)
    assert wander_jitter(inside_times, inside, 1.6e9) == pytest.approx(expected, rel=1e-3)


def test_dither_takes_uneven_samples():
    times, psi = dither_record(2e6)
    uneven = times * (1 + 0.01 * np.sin(2 * np.pi * times / times[-1]))
    expected = 0.01 / math.sqrt(2) / (2 * math.pi * 1.6e9)
    assert wander_jitter(uneven, 0.01 * np.sin(2 * np.pi * 2e6 * uneven), 1.6e9) == pytest.approx(expected, rel=0.02)


def test_broken_dither_records_fail():
    times, psi = dither_record(1e6)
    with pytest.raises(NoiseError):
        wander_jitter(times[:4000], psi[:4000], 1.6e9)
    with pytest.raises(NoiseError):
        wander_jitter(times, np.where(times > 5e-5, np.nan, psi), 1.6e9)
    with pytest.raises(NoiseError):
        wander_jitter(times[::-1], psi, 1.6e9)
    with pytest.raises(NoiseError):
        wander_jitter(times[:-1], psi, 1.6e9)
    with pytest.raises(NoiseError):
        wander_jitter(times[:10], psi[:10], 1.6e9)


def test_tracking_bandwidth_reshapes_only_the_vctrl_part(tmp_path):
    f = np.logspace(4, np.log10(150e6), 241)
    flat = np.full(f.size, 1e-14)
    vctrl = 1e-4 / f**2 * injection_highpass(f, 1e6)
    spectra = {"ring_thermal": dbc(flat), "ring_flicker": dbc(flat), "receiver": dbc(flat), "buffer": dbc(flat),
               "vctrl": dbc(vctrl)}
    spectra["total"] = dbc(4 * flat + vctrl)
    parts = {name: jitter_rms(f, spectra[name], 4e8) * 1e12 for name in spectra if name != "total"}
    total = jitter_rms(f, spectra["total"], 4e8) * 1e12
    estimate = NoiseEstimate("tt", 1.6e9, 4e8, 3e7, 1e6, total, parts, f, spectra)
    same = estimate.with_tracking_bandwidth(1e6)
    assert same.rj_ps == pytest.approx(total, rel=1e-6)
    wider = estimate.with_tracking_bandwidth(2e6)
    narrower = estimate.with_tracking_bandwidth(0.5e6)
    assert wider.parts_ps["vctrl"] < parts["vctrl"] < narrower.parts_ps["vctrl"]
    assert wider.parts_ps["ring_thermal"] == pytest.approx(parts["ring_thermal"], rel=1e-6)
    expected = jitter_rms(f, dbc(1e-4 / f**2 * injection_highpass(f, 2e6)), 4e8) * 1e12
    assert wider.parts_ps["vctrl"] == pytest.approx(expected, rel=1e-6)
    assert wider.track_bw_hz == 2e6
    offsets, written = read_spectra(wider.write(tmp_path))
    assert np.allclose(offsets, f, rtol=1e-6)
    assert np.allclose(written["vctrl"], wider.spectra_dbc["vctrl"], atol=1e-3)
    with pytest.raises(NoiseError):
        estimate.with_tracking_bandwidth(0.0)
