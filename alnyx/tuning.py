"""Band coverage, overlap, gain and supply sensitivity of the ring."""

import numpy as np

from alnyx.measure import MeasureError


def coverage(table):
    """Lowest and highest frequency that any band reaches (table: band x VCTRL)."""
    table = np.asarray(table, dtype=float)
    if np.all(np.isnan(table)):
        raise MeasureError("no band oscillates anywhere in the VCTRL range")
    return float(np.nanmin(table)), float(np.nanmax(table))


def band_ranges(table):
    """(low, high) of every band that oscillates, slowest band first."""
    ranges = []
    for curve in np.asarray(table, dtype=float):
        valid = curve[~np.isnan(curve)]
        if valid.size:
            ranges.append((float(valid.min()), float(valid.max())))
    return sorted(ranges, key=lambda pair: pair[0] + pair[1])


def band_overlap_pct(table, low, high):
    """Smallest overlap of adjacent bands whose shared span or gap touches low..high.

    The overlap is the shared span of two bands as a share of the frequency
    where they meet, taken inside low..high; a gap gives a negative figure.
    """
    ranges = band_ranges(table)
    if len(ranges) < 2:
        raise MeasureError("fewer than two bands oscillate")
    overlaps = []
    for (slow_low, slow_high), (fast_low, fast_high) in zip(ranges, ranges[1:]):
        edges = sorted((slow_high, fast_low))
        if edges[1] >= low and edges[0] <= high:
            meet = min(max(0.5 * (slow_high + fast_low), low), high)
            overlaps.append(100.0 * (slow_high - fast_low) / meet)
    if not overlaps:
        raise MeasureError(f"no two bands meet between {low / 1e6:.0f} and {high / 1e6:.0f} MHz")
    return min(overlaps)


def gain_at(points, curve, vctrl):
    """Slope of one band's curve at vctrl, in Hz per volt."""
    points = np.asarray(points, dtype=float)
    curve = np.asarray(curve, dtype=float)
    valid = ~np.isnan(curve)
    if valid.sum() < 2:
        return float("nan")
    slope = np.gradient(curve[valid], points[valid])
    return float(np.interp(vctrl, points[valid], slope))


def settled_frequency(edges, settle, stop):
    """Ring frequency from the rising edges between settle and stop.

    Returns (frequency, ceiling). With two or more edges in the window the
    frequency is their mean rate and the ceiling is None. With fewer, the
    period must exceed half the window, so the frequency is None and the
    ceiling 2 / (stop - settle) bounds it from above.
    """
    if not stop > settle:
        raise MeasureError(f"empty window from {settle:g} to {stop:g} s")
    edges = np.asarray(edges, dtype=float)
    if edges.size and np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not increase")
    inside = edges[(edges >= settle) & (edges <= stop)]
    if inside.size < 2:
        return None, 2.0 / (stop - settle)
    return float((inside.size - 1) / (inside[-1] - inside[0])), None


def supply_sensitivity(edges, frequency, amplitude):
    """Frequency deviation per volt of supply ripple at frequency.

    edges are the rising edges of a ring output under a supply ripple of
    the given peak amplitude; the period-by-period frequency is fitted with
    a sine and cosine at the ripple frequency.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 20:
        raise MeasureError("too few edges for a ripple fit")
    middle = 0.5 * (edges[1:] + edges[:-1])
    instant = 1.0 / np.diff(edges)
    angle = 2 * np.pi * frequency * middle
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle), middle - middle.mean()])
    coefficients, *_ = np.linalg.lstsq(basis, instant, rcond=None)
    deviation = float(np.hypot(coefficients[0], coefficients[1]))
    return deviation / amplitude


def delay_under_ripple(inputs, outputs, frequency, amplitude):
    """Mean delay and its deviation per volt of supply ripple at frequency.

    Each input edge is paired with the first output edge after it, which
    must come before the next input edge. The delays are fitted with a sine
    and cosine at the ripple frequency, a constant and a drift, and the
    deviation is the fitted sine's amplitude over the ripple's peak
    amplitude. Returns (mean delay in s, deviation in s per volt).
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    for name, edges in (("input", inputs), ("output", outputs)):
        if edges.size and np.any(np.diff(edges) <= 0):
            raise MeasureError(f"{name} edge times do not increase")
    if not amplitude > 0:
        raise MeasureError(f"ripple amplitude {amplitude:g} is not positive")

    # Pair each input edge with its own output edge
    starts, delays = [], []
    for start, stop in zip(inputs[:-1], inputs[1:]):
        after = outputs[(outputs > start) & (outputs <= stop)]
        if after.size:
            starts.append(start)
            delays.append(after[0] - start)
    if len(delays) < 20:
        raise MeasureError(f"only {len(delays)} input edges have an output edge, too few for a ripple fit")
    if len(delays) < 0.9 * (inputs.size - 1):
        raise MeasureError(f"{inputs.size - 1 - len(delays)} of {inputs.size - 1} input edges have no output edge")

    # Fit the delay at the ripple frequency
    starts = np.array(starts)
    angle = 2 * np.pi * frequency * starts
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle), starts - starts.mean()])
    coefficients, *_ = np.linalg.lstsq(basis, np.array(delays), rcond=None)
    return float(coefficients[2]), float(np.hypot(coefficients[0], coefficients[1])) / amplitude
