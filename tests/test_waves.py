"""Waveform table reader."""

from pathlib import Path

import numpy as np
import pytest

from alnyx.waves import WaveformError, read_table, window

CASES = Path(__file__).parent / "cases"


def test_reads_columns_by_name():
    table = read_table(CASES / "good.txt", required=["v(a)", "V(B)"])
    assert np.allclose(table["time"], [0, 1e-9, 2e-9])
    assert np.allclose(table["v(a)"], [0, 0.5, 1.0])
    assert np.allclose(table["v(b)"], [1, 0.9, 0.8])


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.txt", "no such waveform file"),
        ("empty.txt", "fewer than two samples"),
        ("ragged.txt", "fields where 3 were expected"),
        ("garbled.txt", "could not convert"),
        ("no_time.txt", "does not start with 'time'"),
        ("backwards.txt", "time does not increase"),
        ("nan.txt", "non-finite"),
    ],
)
def test_broken_files_fail_clearly(name, message):
    with pytest.raises(WaveformError, match=message):
        read_table(CASES / name)


def test_missing_column_fails():
    with pytest.raises(WaveformError, match=r"missing columns v\(c\)"):
        read_table(CASES / "good.txt", required=["v(a)", "v(c)"])


def test_window_cuts_both_ends():
    t = np.linspace(0, 10, 11)
    cut_t, cut_v = window(t, 2 * t, start=2.5, stop=6)
    assert np.allclose(cut_t, [3, 4, 5, 6])
    assert np.allclose(cut_v, [6, 8, 10, 12])
    with pytest.raises(WaveformError):
        window(t, t, start=20)


def test_repeated_time_points_are_dropped():
    table = read_table(CASES / "repeated_time.txt")
    assert np.allclose(table["time"], [0, 1e-9, 2e-9])
    assert np.allclose(table["v(a)"], [0, 1, 2])
