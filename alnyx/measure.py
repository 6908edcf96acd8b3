"""Edge times, phases, lock decision and power."""

from dataclasses import dataclass

import numpy as np

from alnyx.waves import WaveformError, window


class MeasureError(RuntimeError):
    """A measurement that the waveform cannot support."""


def crossings(t, v, level=0.0, edge="rise", hysteresis=0.0):
    """Times where v crosses level, linearly interpolated.

    A crossing counts only after v has been beyond level by hysteresis on
    the other side, so ringing near the level gives one edge.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if edge == "fall":
        v = -v
    if t.shape != v.shape or t.size < 2:
        raise WaveformError("time and signal differ in length or hold under two samples")

    times = []
    armed = v[0] < -hysteresis
    for k in range(1, v.size):
        if v[k] < -hysteresis:
            armed = True
        if armed and v[k - 1] < 0.0 <= v[k]:
            share = -v[k - 1] / (v[k] - v[k - 1])
            times.append(t[k - 1] + share * (t[k] - t[k - 1]))
            armed = False
    return np.array(times)


def frequency(edges):
    """Mean frequency of a train of same-direction edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges, so no frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def wrap_degrees(angle):
    """Wrap angles to the range -180 to 180 degrees."""
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


def circular_mean_degrees(angle):
    radians = np.radians(np.asarray(angle, dtype=float))
    return float(np.degrees(np.arctan2(np.sin(radians).mean(), np.cos(radians).mean())))


def edge_phase_degrees(reference, edges):
    """Phase of each edge within the reference period that holds it.

    Returns (times, phases) for edges that lie between two reference edges;
    the phase is 0 at the reference edge and 360 at the next one.
    """
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.size < 2:
        raise MeasureError("fewer than two reference edges")
    index = np.searchsorted(reference, edges, side="right") - 1
    inside = (index >= 0) & (index < reference.size - 1)
    index = index[inside]
    start = reference[index]
    period = reference[index + 1] - start
    return edges[inside], 360.0 * (edges[inside] - start) / period


def edges_per_period(reference, edges):
    """Reference edges between each pair of successive edges."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges, so no period to count in")
    below = np.searchsorted(reference, edges, side="left")
    return np.diff(below)


def average_power(t, current, volts, start=None, stop=None):
    """Mean power drawn from a supply whose source current is current.

    ngspice gives a voltage source's current flowing into its positive
    node, so a supply that delivers power shows a negative current.
    """
    try:
        t, current = window(np.asarray(t, dtype=float), np.asarray(current, dtype=float), start=start, stop=stop)
    except WaveformError:
        raise MeasureError("power window holds fewer than two samples") from None
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(t))
    return -volts * charge / (t[-1] - t[0])


def last_excursion(t, v, low, high):
    """Last time that v lay outside low..high, or the first time if it never did."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    outside = (v < low) | (v > high)
    if not outside.any():
        return float(t[0])
    return float(t[np.flatnonzero(outside)[-1]])


@dataclass
class LockResult:
    locked: bool
    settling_s: float
    phase_mean_deg: float
    phase_spread_deg: float
    bad_counts: int
    vctrl_pp_v: float
    sampler_toggles: int
    reasons: list


def count_errors(input_edges, phase_edges, start, stop, ratio, where):
    """Reasons, bad periods and edge counts where a PH output lacks one edge per ratio input edges in start..stop."""
    reasons = []
    bad = 0
    counts = []
    for number, edges in enumerate(phase_edges):
        edges = np.asarray(edges, dtype=float)
        edges = edges[(edges >= start) & (edges <= stop)]
        counts.append(edges.size)
        if edges.size < 2:
            reasons.append(f"PH{number} has fewer than two edges {where}")
            bad += 1
            continue
        wrong = int(np.count_nonzero(edges_per_period(input_edges, edges) != ratio))
        if wrong:
            reasons.append(f"PH{number} has {wrong} periods without exactly {ratio} input edges")
            bad += wrong
    return reasons, bad, counts


def lock_decision(
    input_edges,
    ring_edges,
    phase_edges,
    vctrl_t,
    vctrl,
    sampler_edges,
    stop,
    hold=300e-9,
    ratio=4,
    phase_limit_deg=10.0,
    vctrl_band_v=2e-3,
):
    """Decide lock over the last hold seconds before stop.

    input_edges: rising crossings of the forwarded clock.
    ring_edges: rising crossings of the first stage's output, whose phase
    within the input period is the injection phase.
    phase_edges: one array of rising edges for each PH output.
    sampler_edges: edges of the tracking sampler's output (either direction).

    The loop is locked when, over the hold window, every PH output has one
    rising edge per ratio input cycles, the injection phase stays within
    phase_limit_deg of its mean, and VCTRL stays within vctrl_band_v peak to
    peak while the sampler toggles, so the pump is dithering, not slewing.
    """
    start = stop - hold
    reasons = []

    # Check the edge count of every phase
    count_reasons, bad_counts, _ = count_errors(input_edges, phase_edges, start, stop, ratio, "in the hold window")
    reasons += count_reasons

    # Check the injection phase
    times, phases = edge_phase_degrees(input_edges, ring_edges)
    held = (times >= start) & (times <= stop)
    if np.count_nonzero(held) < 2:
        raise MeasureError("fewer than two ring edges in the hold window")
    mean = circular_mean_degrees(phases[held])
    deviation = np.abs(wrap_degrees(phases - mean))
    spread = float(deviation[held].max())
    if spread > phase_limit_deg:
        reasons.append(f"injection phase moves {spread:.1f} deg from its mean")

    # Check that VCTRL dithers within its band
    vctrl_t = np.asarray(vctrl_t, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    in_hold = (vctrl_t >= start) & (vctrl_t <= stop)
    if np.count_nonzero(in_hold) < 2:
        raise MeasureError("fewer than two VCTRL samples in the hold window")
    vctrl_pp = float(np.ptp(vctrl[in_hold]))
    if vctrl_pp > vctrl_band_v:
        reasons.append(f"VCTRL moves {vctrl_pp * 1e3:.2f} mV peak to peak")
    sampler_edges = np.asarray(sampler_edges, dtype=float)
    toggles = int(np.count_nonzero((sampler_edges >= start) & (sampler_edges <= stop)))
    if toggles < 2:
        reasons.append(f"sampler toggled {toggles} times, so the pump is slewing one way")

    # Find when the phase last left its final band
    outside = times[(deviation > phase_limit_deg) & (times <= stop)]
    settling = float(outside[-1]) if outside.size else 0.0

    return LockResult(
        locked=not reasons,
        settling_s=settling,
        phase_mean_deg=mean,
        phase_spread_deg=spread,
        bad_counts=bad_counts,
        vctrl_pp_v=vctrl_pp,
        sampler_toggles=toggles,
        reasons=reasons,
    )
