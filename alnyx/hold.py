"""VCTRL drift with the pump held."""

import numpy as np

from alnyx.measure import MeasureError

HOLD_WINDOW = 10e-6


def worst_drift(t, v, start, window=HOLD_WINDOW):
    """Largest change of v over any span of window seconds after start, and where that span begins.

    The sign is kept, so the figure says which way VCTRL leaks.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise MeasureError("the VCTRL record is short, ragged or not finite")
    if t[-1] - start < window:
        raise MeasureError(f"{(t[-1] - start) * 1e6:.2f} us of record after {start * 1e6:.2f} us, under {window * 1e6:g} us")
    opens = t[(t >= start) & (t <= t[-1] - window)]
    changes = np.interp(opens + window, t, v) - np.interp(opens, t, v)
    worst = int(np.argmax(np.abs(changes)))
    return float(changes[worst]), float(opens[worst])


def drift_pct(drift_v, gain_hz_per_v, ring_hz):
    """A VCTRL change as a share of the ring frequency, in %."""
    if not ring_hz > 0 or not np.isfinite(gain_hz_per_v) or gain_hz_per_v == 0:
        raise MeasureError(f"no ring gain to convert with ({gain_hz_per_v:g} Hz/V at {ring_hz:g} Hz)")
    return 100.0 * drift_v * gain_hz_per_v / ring_hz
