import numpy as np
import pytest

from alnyx.measure import MeasureError
from alnyx.presence import (
    STOP_VECTORS,
    SlipRead,
    absent_windows,
    gray_code,
    moves_after,
    sample_states,
    slip_flags,
    slip_wrong,
    stop_reads,
    window_counts,
)

VDD = 1.8


def square(t, period, delay=0.0):
    """A rail-to-rail square wave with 10 ps edges."""
    phase = np.mod(t - delay, period) / period
    return np.where(phase < 0.5, VDD, 0.0)


def fine_time(stop, step=5e-12):
    return np.arange(0.0, stop, step)


# Presence windows

def test_window_counts_of_a_divided_clock():
    print("both edges every 20 ns give 8 in every 160 ns window, every 40 ns give 4")
    fast = np.arange(1, 30) * 20e-9 + 3e-9
    counts = window_counts(fast, 5e-9, 500e-9)
    assert counts.min() == 8 and counts.max() == 8
    slow = np.arange(1, 15) * 40e-9 + 3e-9
    counts = window_counts(slow, 5e-9, 500e-9)
    assert counts.min() == 4 and counts.max() == 4
    assert absent_windows(counts) == 0


def test_window_counts_after_the_clock_stops():
    print("windows that open after the last edge read the clock as absent")
    edges = np.arange(1, 11) * 20e-9 + 3e-9
    counts = window_counts(edges, 210e-9, 400e-9)
    assert counts.max() == 0 and absent_windows(counts) == counts.size
    assert absent_windows([2, 3, 8]) == 1 and absent_windows([8, 3, 2]) == 1


def test_window_counts_need_a_whole_window():
    print("a span shorter than 16 REFCLK cycles fails")
    with pytest.raises(MeasureError):
        window_counts(np.arange(10) * 20e-9, 0.0, 150e-9)


# Gray samples and slips

def test_gray_code_steps_one_state_per_bit_change():
    print("00, 01, 11, 10 are states 0 to 3, and a swapped pair reads another state")
    assert [gray_code(*bits) for bits in ((0, 0), (0, 1), (1, 1), (1, 0))] == [0, 1, 2, 3]
    assert gray_code(0, 1) != gray_code(1, 0)


def test_slip_flags_need_two_successive_samples():
    print("a single excursion is no slip, two in a row are one, three are two")
    assert slip_flags([0, 1, 0, 1, 0], {0}) == 0
    assert slip_flags([0, 1, 1, 0], {0}) == 1
    assert slip_flags([1, 1, 1], {0}) == 2
    assert slip_flags([1, 0, 1, 0], {0, 1}) == 0
    with pytest.raises(MeasureError):
        slip_flags([0, 0], set())


def test_slip_wrong_takes_the_centre_as_reference_for_each_tap():
    print("the tap that holds its state across the range has no flag, in either order of taps")
    reads = [SlipRead("centre", 0.0, True, {"A": [2, 2, 2], "B": [1, 1, 1]}),
             SlipRead("-0.8", -4.0, True, {"A": [2, 2, 2], "B": [0, 0, 0]}),
             SlipRead("+0.8", 4.0, True, {"A": [2, 2, 2], "B": [1, 1, 1]})]
    assert slip_wrong(reads) == {"A": 0, "B": 2}
    swapped = [SlipRead(r.label, r.detune, r.locked, {"A": r.states["B"], "B": r.states["A"]}) for r in reads]
    assert slip_wrong(swapped) == {"A": 2, "B": 0}
    with pytest.raises(MeasureError):
        slip_wrong(reads[1:])


def test_sample_states_read_after_each_clock_edge():
    print("a Gray count stepping once per clock period is read in order, and the bits are not swapped")
    t = fine_time(30e-9)
    period = 2.5e-9
    clock = square(t, period, delay=0.3e-9)
    step = np.floor(t / period).astype(int) % 4
    sequence = np.array([(0, 0), (0, 1), (1, 1), (1, 0)])
    high = VDD * sequence[step, 0]
    low = VDD * sequence[step, 1]
    states = sample_states(t, high, low, clock, 5e-9, 25e-9, VDD / 2)
    assert len(states) >= 7
    assert all((b - a) % 4 == 1 for a, b in zip(states, states[1:]))
    swapped = sample_states(t, low, high, clock, 5e-9, 25e-9, VDD / 2)
    assert all((b - a) % 4 == 3 for a, b in zip(swapped, swapped[1:]))


def test_sample_states_without_clock_edges_fail():
    print("a stopped sampler clock fails")
    t = fine_time(10e-9)
    with pytest.raises(MeasureError):
        sample_states(t, np.zeros_like(t), np.zeros_like(t), np.zeros_like(t), 0.0, 10e-9, VDD / 2)


# Input stopped

def stopped_table(stop, end, keep_running=False, undriven_toggles=False):
    t = fine_time(end, 20e-12)
    period = 40e-9
    running = (t < stop) | keep_running
    presck = np.where(running, square(t, period, 5e-9), VDD)
    gray = np.where(running, square(t, 2.5e-9), 0.0)
    half = np.where(running, square(t, 1.25e-9), VDD)
    table = {
        "time": t,
        "v(xdrv.presck)": presck,
        "v(xdrv.gray0)": gray,
        "v(xdrv.gray1)": gray,
        "v(xdrv.half)": half,
        "v(xdrv.xdiv.sp)": half / 5,
        "v(xdrv.xdiv.sb)": (VDD - half) / 5,
        "v(xopen.presck)": np.full_like(t, VDD),
        "v(xopen.half)": square(t, 1.25e-9) if undriven_toggles else np.zeros_like(t),
        "v(xopen.xdiv.sp)": np.full_like(t, 1.7),
        "v(xopen.xdiv.sb)": np.full_like(t, 1.4),
    }
    return table


def test_stop_reads_of_a_clean_stop():
    print("a clock that runs then stops reads present, then absent, with no moves after the stop")
    running, stopped, moves, undriven = stop_reads(stopped_table(200e-9, 400e-9), VDD, 1.6e9, 200e-9, 400e-9)
    assert running.min() == 8 and absent_windows(running) == 0
    assert stopped.max() <= 1 and absent_windows(stopped) == stopped.size
    assert moves == 0 and undriven == 0


def test_stop_reads_catch_a_divider_that_keeps_running():
    print("a divider still toggling after the stop, or an undriven one that toggles, is counted")
    _, stopped, moves, _ = stop_reads(stopped_table(200e-9, 400e-9, keep_running=True), VDD, 1.6e9, 200e-9, 400e-9)
    assert stopped.min() >= 3 and moves > 0
    _, _, _, undriven = stop_reads(stopped_table(200e-9, 400e-9, undriven_toggles=True), VDD, 1.6e9, 200e-9, 400e-9)
    assert undriven > 100


def test_stop_reads_of_a_garbled_record_fail():
    print("a record without a divider vector fails")
    table = stopped_table(200e-9, 400e-9)
    del table[STOP_VECTORS[3]]
    with pytest.raises(MeasureError):
        stop_reads(table, VDD, 1.6e9, 200e-9, 400e-9)


def test_moves_after_ignores_ripple_inside_the_hysteresis():
    print("ripple of 10 mV about the level is no move, a full swing after start is")
    t = fine_time(10e-9)
    ripple = 0.01 * np.sin(2 * np.pi * t / 1e-9)
    assert moves_after(t, ripple, 0.0, 0.0) == 0
    assert moves_after(t, square(t, 2e-9), 3e-9, VDD / 2) == 7
