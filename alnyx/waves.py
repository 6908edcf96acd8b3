"""Waveform tables written by ngspice's wrdata."""

from pathlib import Path

import numpy as np


class WaveformError(RuntimeError):
    """A waveform file that is missing, empty or cannot be read."""


def read_table(path, required=()):
    """Read a wrdata file saved with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array. The first column is named
    'time'. Every name in required must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")

    # Parse header
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: header does not start with 'time': {lines[0][:60]!r}")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column names")

    # Parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where {len(names)} were expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise WaveformError(f"{path}: time does not increase")

    # Drop repeated time points, which ngspice writes at breakpoints
    data = data[np.concatenate([[True], step > 0])]

    table = {name.lower(): data[:, column] for column, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise WaveformError(f"{path}: missing columns {', '.join(missing)}")
    return table


def window(t, *signals, start=None, stop=None):
    """Cut time and signals to start <= t <= stop."""
    keep = np.ones_like(t, dtype=bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    if keep.sum() < 2:
        raise WaveformError("window holds fewer than two samples")
    return (t[keep],) + tuple(signal[keep] for signal in signals)
