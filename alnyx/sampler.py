"""Tracking sampler: flip point against trim code, ring timing at its inputs, and the centring figures."""

from dataclasses import dataclass

import numpy as np

import alnyx.lockedge
from alnyx.lockedge import (
    ACQUIRE,
    APPROACH,
    INPUT,
    Job,
    Plateau,
    input_edges,
    plateau_lock,
    ring_edges,
    run_job,
    vctrl_for_detune,
)
from alnyx.measure import MeasureError, crossings
from alnyx.modelbench import FlopRamp, flop_ramp_run, trim_bits

TAPS = ("v(tap7)", "v(tap1)", "v(tap0)")


@dataclass
class FlopCurve:
    """Flip point of the flop (DIN lag on the blend midpoint, ps) against trim code."""
    codes: np.ndarray
    flips_ps: np.ndarray
    step_ps: float
    intercept_ps: float
    worst_fit_ps: float

    def flip(self, code):
        return float(np.interp(code, self.codes, self.flips_ps))

    def code_for(self, lag_ps, top):
        """The code whose flip point lies nearest lag_ps, by interpolation between measured codes."""
        order = np.argsort(self.flips_ps)
        code = float(np.interp(lag_ps, self.flips_ps[order], self.codes[order]))
        return int(min(max(round(code), 0), top))

    @property
    def range_ps(self):
        return float(abs(self.flips_ps[-1] - self.flips_ps[0]))


def fit_curve(codes, flips):
    """Straight-line fit of flip points against code: the step, the intercept and the worst residual."""
    codes = np.asarray(codes, dtype=float)
    flips = np.asarray(flips, dtype=float)
    if codes.size < 2 or codes.shape != flips.shape or not np.all(np.isfinite(flips)):
        raise MeasureError("a flop curve needs two or more finite flip points")
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("trim codes must rise")
    step, intercept = np.polyfit(codes, flips, 1)
    residual = flips - (step * codes + intercept)
    if np.any(np.diff(flips) * step <= 0):
        raise MeasureError("the flip point does not move monotonically with the trim code")
    return FlopCurve(codes, flips, float(step), float(intercept), float(np.max(np.abs(residual))))


def flop_flips(corner, netlist, folder, ring_hz, codes, name="flop"):
    """Flip point (ps of DIN lag on the blend midpoint) at each code, and the CPU seconds.

    A bbpd clocked by PH7- and PH1-like edges through 1 kohm sees a DIN edge
    that moves 4 ps a ring period, which finds each flip to 4 ps; a ramp of
    0.25 ps steps both ways around it then gives the flip to the fine step.
    """
    _, bits = trim_bits(netlist)
    top = (1 << bits) - 1
    codes = sorted(set(codes))
    if not codes or codes[0] < 0 or codes[-1] > top:
        raise MeasureError(f"trim codes {codes} outside {bits} bits")
    cpu = 0.0

    def simulate(label, ramps):
        nonlocal cpu
        flips, used = flop_ramp_run(corner, netlist, folder, "sampler bench", label, ramps, ring_hz)
        cpu += used
        return flips

    # Find each code's flip to the coarse step
    coarse = simulate(f"{name}_coarse", [FlopRamp(f"c{code}", code, 100.0, 4.0, 52) for code in codes])
    centres = {code: 0.5 * (coarse[f"c{code}"][0] + coarse[f"c{code}"][1]) for code in codes}

    # Refine each flip both ways; Q chatters over a narrow band
    span, fine = 5.0, 0.25
    periods = int(2 * span / fine) + 2
    ramps = []
    for code in codes:
        ramps.append(FlopRamp(f"l{code}", code, centres[code] + span, fine, periods))
        ramps.append(FlopRamp(f"e{code}", code, centres[code] - span, -fine, periods))
    found = simulate(f"{name}_fine", ramps)
    flips = {}
    for code in codes:
        low = min(found[f"l{code}"][0], found[f"e{code}"][0])
        high = max(found[f"l{code}"][1], found[f"e{code}"][1])
        flips[code] = 0.5 * (low + high)
    return flips, cpu


def flop_curve(corner, netlist, folder, ring_hz, codes=None, name="flop"):
    """Flip point against trim code over the whole trim, and the CPU seconds."""
    _, bits = trim_bits(netlist)
    top = (1 << bits) - 1
    codes = codes or [0, (top + 1) // 4, (top + 1) // 2, 3 * (top + 1) // 4, top]
    flips, cpu = flop_flips(corner, netlist, folder, ring_hz, codes, name)
    ordered = sorted(flips)
    return fit_curve(ordered, [flips[code] for code in ordered]), cpu


def tap_lag_ps(table, vdd, start, stop):
    """Mean lag (ps) of TAP0's rising edge on the midpoint of the TAP7 and TAP1 rising edges around it.

    Only TAP0 edges with a TAP7 edge before them and a TAP1 edge after them
    within one ring period, inside start..stop, count.
    """
    t = table["time"]
    edges = [crossings(t, table[name], vdd / 2, "rise", hysteresis=0.2) for name in TAPS]
    first, last, data = edges
    lags = []
    for moment in data[(data >= start) & (data <= stop)]:
        before = first[first <= moment]
        after = last[last >= moment]
        if before.size == 0 or after.size == 0:
            continue
        a, b = before[-1], after[0]
        if b - a > 0.5 * np.median(np.diff(data)) + 1e-15:
            continue
        lags.append(moment - 0.5 * (a + b))
    if len(lags) < 3:
        raise MeasureError(f"{len(lags)} TAP0 edges between TAP7 and TAP1 edges in {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return 1e12 * float(np.mean(lags))


@dataclass
class RingTiming:
    """TAP0's lag on the TAP7/TAP1 midpoint and the injection phase, at locked detunes (%)."""
    detunes: np.ndarray
    lags_ps: np.ndarray
    phases_deg: np.ndarray

    def __post_init__(self):
        if self.detunes.size < 3:
            raise MeasureError(f"{self.detunes.size} locked points of ring timing, so no fit")
        if np.any(np.diff(self.detunes) <= 0):
            raise MeasureError("ring timing detunes must rise")
        self.lag_fit = np.polyfit(self.detunes, self.lags_ps, 1)
        self.phase_fit = np.polyfit(self.detunes, self.phases_deg, 1)

    @property
    def lag_slope_ps_per_pct(self):
        return float(self.lag_fit[0])

    def lag_at(self, detune):
        return float(np.interp(detune, self.detunes, self.lags_ps)) if self.inside(detune) else float(np.polyval(self.lag_fit, detune))

    def phase_at(self, detune):
        return float(np.interp(detune, self.detunes, self.phases_deg)) if self.inside(detune) else float(np.polyval(self.phase_fit, detune))

    def inside(self, detune):
        return self.detunes[0] <= detune <= self.detunes[-1]


def degrees_per_pct(timing):
    """Injection phase moved per % of detune, from the straight-line fit."""
    return float(timing.phase_fit[0])


@dataclass
class Settling:
    detune: float
    offset_deg: float
    note: str


def settling_point(timing, flip_ps, low, high, centre):
    """Detune where the ring's lag meets the flop's flip, and its injection phase from the centre's.

    Between measured points the lag is interpolated, beyond them the
    straight-line fit is extended, and the note says so.
    """
    lags = timing.lags_ps
    detunes = timing.detunes
    note = ""
    crossing = np.flatnonzero(np.diff(np.sign(lags - flip_ps)) != 0)
    if crossing.size:
        k = int(crossing[0])
        detune = float(detunes[k] + (flip_ps - lags[k]) * (detunes[k + 1] - detunes[k]) / (lags[k + 1] - lags[k]))
    else:
        slope, intercept = timing.lag_fit
        if slope == 0:
            raise MeasureError("the ring's lag does not move with detune")
        detune = float((flip_ps - intercept) / slope)
        note = ", extrapolated"
    if not low < detune < high:
        note += ", beyond the lock edge"
    offset = timing.phase_at(detune) - timing.phase_at(centre)
    return Settling(detune, float(offset), note)


def ring_timing(setup, curve, centre_vctrl, low, high, name, fractions=(-0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7),
                length=6.4, hold=3.4):
    """Ring timing at the sampler inputs on held plateaus across the lock window, samplers left out.

    The ring acquires at the centre VCTRL, moves slowly to the lowest point
    and walks up through the others.
    """
    mid = 0.5 * (low + high)
    half = 0.5 * (high - low)
    detunes = [mid + f * half for f in fractions]
    cycle = setup.cycle
    plateaus = [Plateau(centre_vctrl, ACQUIRE * cycle)]
    plateaus += [Plateau(vctrl_for_detune(setup, curve, d), length * cycle) for d in detunes]
    plateaus[1].ramp = APPROACH * cycle
    job = Job(name, plateaus, list(INPUT + alnyx.lockedge.RING) + list(TAPS), samplers=False)
    run_job(setup, job)
    inputs = input_edges(job.table)
    ring = ring_edges(job.table)
    kept = []
    for detune, span in zip(detunes, job.spans[1:]):
        state = plateau_lock(inputs, ring, span, hold * cycle)
        if not state.locked:
            continue
        lag = tap_lag_ps(job.table, setup.corner.vdd, span[1] - hold * cycle, span[1])
        kept.append((detune, lag, state.phase_deg))
    if len(kept) < 3:
        raise MeasureError(f"{name}: {len(kept)} of {len(detunes)} plateaus locked")
    detunes, lags, phases = (np.array(values, dtype=float) for values in zip(*kept))
    phases = np.degrees(np.unwrap(np.radians(phases)))
    return RingTiming(detunes, lags, phases)
