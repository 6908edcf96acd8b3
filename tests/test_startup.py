import numpy as np
import pytest

from alnyx.measure import MeasureError
from alnyx.startup import judge, register_bits

VDD = 1.8


def clipped(phase, low=0.0, high=VDD):
    """PH0 as a sine of phase clipped between low and high."""
    return low + (high - low) * np.clip(0.5 + 2.0 * np.sin(phase), 0.0, 1.0)


def record(ring_hz=400e6, vctrl=0.8, swing=0.4, ph0_low=0.0, ph0_high=VDD, stop=60e-9, points=30001):
    """A ring running at ring_hz, with PH0 a clipped sine between ph0_low and ph0_high."""
    t = np.linspace(0.0, stop, points)
    phase = 2 * np.pi * ring_hz * t
    return t, np.full_like(t, vctrl), swing / 2 * np.sin(phase), clipped(phase, ph0_low, ph0_high)


def judged_reason(t, vctrl, stage, ph0):
    """Verdict and reason of a record that must not count as running."""
    start = judge(t, vctrl, stage, ph0, VDD)
    assert start.runs == 0
    return start.reason


def test_running_ring_is_judged_with_its_frequency():
    print("a 400 MHz ring with VCTRL at 0.8 V runs, and its rate comes out, not half or twice it")
    start = judge(*record(), VDD)
    assert start.runs == 1
    assert start.ring_hz == pytest.approx(400e6, rel=1e-3)
    assert start.vctrl_v == pytest.approx(0.8)
    assert start.stage_swing_v == pytest.approx(0.4, rel=1e-2)
    start = judge(*record(ring_hz=650e6), VDD)
    assert start.runs == 1
    assert start.ring_hz == pytest.approx(650e6, rel=1e-3)


def test_stopped_ring_at_the_supply_fails():
    print("VCTRL left at VDD with a stage residue of 1 mV and PH0 low is not running")
    t = np.linspace(0.0, 60e-9, 3001)
    start = judge(t, np.full_like(t, 1.787), 1e-3 * np.sin(2e9 * t), np.zeros_like(t), VDD)
    assert start.runs == 0
    assert start.ring_hz == 0.0
    assert "VCTRL" in start.reason and "PH0" in start.reason


def test_vctrl_outside_the_range_fails_on_either_side():
    print("a running ring fails with VCTRL at 0.55 V or 1.15 V, and passes just inside")
    for level in (0.55, 1.15):
        start = judge(*record(vctrl=level), VDD)
        assert start.runs == 0
        assert "outside" in start.reason
    for level in (0.61, 1.09):
        assert judge(*record(vctrl=level), VDD).runs == 1


def test_vctrl_leaving_the_range_within_the_span_fails():
    print("VCTRL that passes 1.1 V upward or 0.6 V downward in the judged span fails")
    t, vctrl, stage, ph0 = record()
    rising = np.interp(t, [0.0, t[-1]], [0.8, 1.12])
    falling = np.interp(t, [0.0, t[-1]], [0.9, 0.58])
    assert judge(t, rising, stage, ph0, VDD).runs == 0
    assert judge(t, falling, stage, ph0, VDD).runs == 0
    settling = np.interp(t, [0.0, t[-1]], [1.3, 0.9])
    assert judge(t, settling, stage, ph0, VDD).runs == 1


def test_partial_swing_and_small_stage_fail():
    print("PH0 that misses a rail, or a stage 1 swing under 200 mV, is not running")
    assert judge(*record(ph0_low=0.5), VDD).runs == 0
    assert judge(*record(ph0_high=1.3), VDD).runs == 0
    assert judge(*record(swing=0.1), VDD).runs == 0


def test_too_few_cycles_or_uneven_periods_fail():
    print("a ring under 4 cycles in 25 ns, or with one period 20% longer than the last, is not running")
    assert judge(*record(ring_hz=150e6), VDD).runs == 0
    t, vctrl, stage, _ = record()
    phase = 2 * np.pi * 400e6 * t * (1 + 0.2 * (t > 50e-9))
    assert "periods differ" in judged_reason(t, vctrl, stage, clipped(phase))


def test_settling_ring_runs_and_a_missed_edge_fails():
    print("a ring speeding up by 12% over the span runs, one that skips a pulse does not")
    t, vctrl, stage, _ = record()
    rate = 200e6 * (1 + 0.12 * t / t[-1])
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(t))])
    assert judge(t, vctrl, stage, clipped(phase), VDD).runs == 1
    t, vctrl, stage, ph0 = record()
    ph0 = np.where((t > 45e-9) & (t < 47.5e-9), 0.0, ph0)
    assert "periods differ" in judged_reason(t, vctrl, stage, ph0)


def test_broken_records_fail():
    print("a ragged, short, NaN or time-reversed record, or no supply, raises")
    t, vctrl, stage, ph0 = record()
    with pytest.raises(MeasureError):
        judge(t[:-1], vctrl, stage, ph0, VDD)
    with pytest.raises(MeasureError):
        judge(t[:100], vctrl[:100], stage[:100], ph0[:100], VDD)
    broken = vctrl.copy()
    broken[-5] = np.nan
    with pytest.raises(MeasureError):
        judge(t, broken, stage, ph0, VDD)
    with pytest.raises(MeasureError):
        judge(t[::-1].copy(), vctrl, stage, ph0, VDD)
    with pytest.raises(MeasureError):
        judge(t, vctrl, stage, ph0, 0.0)


def test_reset_codes_on_the_top_level_ports():
    print("the reset codes map to bits by port name, and a code wider than its ports raises")
    ports = ["CKP", "INJ_EN", "BAND0", "BAND1", "BAND2", "HOLD", "PRESET", "ICP0", "ICP1",
             *(f"TRIM{bit}" for bit in range(8)), "PH0", "VDD"]
    bits = register_bits(ports)
    assert bits["HOLD"] == 1 and bits["PRESET"] == 1 and bits["INJ_EN"] == 0
    assert [bits[f"BAND{bit}"] for bit in range(3)] == [0, 0, 0]
    assert (bits["ICP0"], bits["ICP1"]) == (1, 0)
    assert [bits[f"TRIM{bit}"] for bit in range(8)] == [0] * 7 + [1]
    assert "PH0" not in bits and "CKP" not in bits
    bits = register_bits(ports, {"BAND": 5, "ICP": 2})
    assert [bits[f"BAND{bit}"] for bit in range(3)] == [1, 0, 1]
    assert (bits["ICP0"], bits["ICP1"]) == (0, 1)
    with pytest.raises(MeasureError):
        register_bits([f"TRIM{bit}" for bit in range(7)])
