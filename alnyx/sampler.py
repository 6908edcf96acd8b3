"""Tracking sampler: flip point against trim code, ring timing at its inputs, and the centring figures."""

from dataclasses import dataclass

import numpy as np

import alnyx.lockedge
from alnyx.lockedge import (
    ACQUIRE,
    APPROACH,
    INPUT,
    PRESENCE,
    SAMPLE,
    Hold,
    Job,
    Plateau,
    Reading,
    input_edges,
    levels_at,
    majority,
    plateau_lock,
    read_times,
    ring_edges,
    run_job,
    vctrl_for_detune,
)
from alnyx.measure import MeasureError, crossings, wrap_degrees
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


def flop_flips(corner, netlist, folder, ring_hz, codes, name="flop", fine_codes=None):
    """Flip point (ps of DIN lag on the blend midpoint) at each code, and the CPU seconds.

    A bbpd clocked by PH7- and PH1-like edges through 1 kohm sees a DIN edge
    that moves 4 ps a ring period, which finds each flip to 4 ps; a ramp of
    0.25 ps steps both ways around it then gives the flip to the fine step,
    for the codes in fine_codes (every code where it is None).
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
    span, fine = 3.0, 0.25
    periods = int(2 * span / fine) + 2
    refined = codes if fine_codes is None else sorted(set(fine_codes) & set(codes))
    ramps = []
    for code in refined:
        ramps.append(FlopRamp(f"l{code}", code, centres[code] + span, fine, periods))
        ramps.append(FlopRamp(f"e{code}", code, centres[code] - span, -fine, periods))
    found = simulate(f"{name}_fine", ramps) if ramps else {}
    flips = dict(centres)
    for code in refined:
        low = min(found[f"l{code}"][0], found[f"e{code}"][0])
        high = max(found[f"l{code}"][1], found[f"e{code}"][1])
        flips[code] = 0.5 * (low + high)
    return flips, cpu


def flop_curve(corner, netlist, folder, ring_hz, codes=None, name="flop", fine_codes=None):
    """Flip point against trim code over the whole trim, and the CPU seconds."""
    _, bits = trim_bits(netlist)
    top = (1 << bits) - 1
    codes = codes or [0, (top + 1) // 4, (top + 1) // 2, 3 * (top + 1) // 4, top]
    flips, cpu = flop_flips(corner, netlist, folder, ring_hz, codes, name, fine_codes)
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

    def local_slopes(self, detune):
        """Lag (ps/%) and phase (degrees/%) slopes between the two measured points around detune."""
        k = int(np.clip(np.searchsorted(self.detunes, detune) - 1, 0, self.detunes.size - 2))
        span = self.detunes[k + 1] - self.detunes[k]
        return (float((self.lags_ps[k + 1] - self.lags_ps[k]) / span),
                float((self.phases_deg[k + 1] - self.phases_deg[k]) / span))


def degrees_per_pct(timing):
    """Injection phase moved per % of detune, from the straight-line fit."""
    return float(timing.phase_fit[0])


@dataclass
class Settling:
    detune: float
    offset_deg: float
    note: str


def settling_point(timing, flip_ps, low, high, centre):
    """Detune where the ring's lag falls through the flop's flip, and its injection phase from the centre's.

    The loop settles only where the lag falls as the detune rises, as it
    does at the centre, so a crossing where the lag rises is an unstable
    point and is passed over. Of several stable crossings the one nearest
    the centre is taken. Between measured points the lag is interpolated;
    where no measured pair crosses, the straight-line fit is extended, and
    the note says so.
    """
    lags = timing.lags_ps
    detunes = timing.detunes
    note = ""
    crossing = np.flatnonzero((lags[:-1] - flip_ps > 0) & (lags[1:] - flip_ps <= 0))
    if crossing.size:
        points = [float(detunes[k] + (flip_ps - lags[k]) * (detunes[k + 1] - detunes[k]) / (lags[k + 1] - lags[k]))
                  for k in crossing]
        detune = min(points, key=lambda point: abs(point - centre))
    else:
        slope, intercept = timing.lag_fit
        if slope >= 0:
            raise MeasureError("the ring's lag does not fall with detune, so the loop has no stable point")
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


# Readings of recorded runs

@dataclass
class PlateauRead:
    """Lock state, TAP0 lag and sampler shares over the end of one held plateau."""
    detune: float
    hold: Hold
    lag_ps: float = None
    sample: float = None
    present_a: float = None
    present_b: float = None
    quarter: float = None


def plateau_reads(setup, job, detunes, hold_cycles):
    """A PlateauRead for each plateau of job whose detune is not None.

    The lag is read where the TAPs were saved, and each sampler's share of
    high decisions where its output was saved.
    """
    table = job.table
    t = table["time"]
    inputs = input_edges(table)
    ring = ring_edges(table)
    threshold = setup.corner.vdd / 2
    hold = hold_cycles * setup.cycle
    found = []
    for span, detune in zip(job.spans, detunes):
        if detune is None:
            continue
        state = plateau_lock(inputs, ring, span, min(hold, span[1] - span[0]))
        read = PlateauRead(detune, state)
        if state.locked and all(name in table for name in TAPS):
            read.lag_ps = tap_lag_ps(table, setup.corner.vdd, span[1] - hold, span[1])
        names = [name for name in (SAMPLE,) + PRESENCE if name in table]
        if names and state.locked:
            presence_reads, sample_reads = read_times(ring, span, hold)
            for name in names:
                reads = sample_reads if name == SAMPLE else presence_reads
                share = majority(levels_at(t, table[name], reads, threshold))[0]
                setattr(read, name[2:-1], share)
        found.append(read)
    return found


def recorded_reads(setup, record, hold_cycles):
    """PlateauReads of every run in record, a list of (job, detunes), in rising detune."""
    found = []
    for job, detunes in record:
        found += plateau_reads(setup, job, detunes, hold_cycles)
    return sorted(found, key=lambda read: read.detune)


def timing_from_reads(reads):
    """RingTiming from the locked reads that carry a lag, repeated detunes averaged."""
    points = {}
    for read in reads:
        if read.hold.locked and read.lag_ps is not None:
            points.setdefault(round(read.detune, 6), []).append((read.lag_ps, read.hold.phase_deg))
    detunes = sorted(points)
    lags = np.array([np.mean([lag for lag, _ in points[d]]) for d in detunes])
    phases = np.array([circular_mean([phase for _, phase in points[d]]) for d in detunes])
    phases = np.degrees(np.unwrap(np.radians(phases)))
    return RingTiming(np.array(detunes, dtype=float), lags, phases)


def circular_mean(degrees):
    angles = np.radians(np.asarray(degrees, dtype=float))
    return float(np.degrees(np.arctan2(np.sin(angles).mean(), np.cos(angles).mean())))


def as_readings(reads):
    """lockedge Readings of the reads that carry all three presence shares."""
    return [Reading(r.detune, 0, r.hold, r.sample if r.sample is not None else 0.0, r.present_a, r.present_b, r.quarter)
            for r in reads if r.present_a is not None and r.present_b is not None and r.quarter is not None]


def bracket(reads, name, rising=None, near=None):
    """The pair of adjacent locked detunes around a change of a sampler's majority, or None.

    With rising given, only a change to high (True) or to low (False) as the
    detune rises counts. The change nearest near is taken where near is
    given, the first one otherwise.
    """
    locked = [r for r in reads if r.hold.locked and getattr(r, name) is not None]
    found = []
    for first, second in zip(locked, locked[1:]):
        before, after = getattr(first, name) >= 0.5, getattr(second, name) >= 0.5
        if before != after and (rising is None or after == rising):
            found.append((first.detune, second.detune))
    if not found:
        return None
    if near is None:
        return found[0]
    return min(found, key=lambda pair: abs(0.5 * (pair[0] + pair[1]) - near))


def reads_above_flip(reads, rising):
    """Whether every locked read with a sampler share gives the level that the sampler has above its settling point.

    rising is True where the sampler reads high above a settling point. With
    no such read there is nothing to judge, and the answer is False.
    """
    levels = [r.sample >= 0.5 for r in reads if r.hold.locked and r.sample is not None]
    return bool(levels) and all(level == rising for level in levels)


# Runs with the tracking sampler alone

TRACK_SAVE = list(INPUT) + [SAMPLE]
COARSE_SPACING = 0.4
FINE_SPACING = 0.1


def track_scan(setup, curve, vctrl, detunes, code, name, length=5.0, hold=3.4, approach=APPROACH):
    """PlateauReads of the tracking sampler at one code on held plateaus at detunes (rising).

    The ring acquires at vctrl and moves to the first point over approach
    ring cycles, or at once where approach is None.
    """
    cycle = setup.cycle
    plateaus = [Plateau(vctrl, ACQUIRE * cycle, trim=code)]
    plateaus += [Plateau(vctrl_for_detune(setup, curve, d), length * cycle, trim=code) for d in detunes]
    if approach:
        plateaus[1].ramp = approach * cycle
    job = Job(name, plateaus, TRACK_SAVE + list(alnyx.lockedge.RING), samplers="track")
    run_job(setup, job)
    return plateau_reads(setup, job, [None] + list(detunes), hold)


def scan_flip(reads, name):
    """Detune and injection phase where the tracking sampler's share of high decisions first passes one half.

    The share is interpolated linearly in detune between the two plateaus
    around the crossing, and a plateau whose share is exactly one half is
    the crossing itself, because the flop dithers only at its balance
    point. The phase is interpolated the same way.
    """
    if any(not r.hold.locked for r in reads):
        raise MeasureError(f"{name}: lock lost at {[r.detune for r in reads if not r.hold.locked][0]:+.3f}% inside the lock range")
    detunes = np.array([r.detune for r in reads], dtype=float)
    phases = np.degrees(np.unwrap(np.radians([r.hold.phase_deg for r in reads])))
    excess = np.array([r.sample for r in reads], dtype=float) - 0.5
    for k in range(excess.size - 1):
        if excess[k] == 0.0:
            return float(detunes[k]), float(wrap_degrees(phases[k]))
        if excess[k] * excess[k + 1] < 0.0:
            share = -excess[k] / (excess[k + 1] - excess[k])
            detune = detunes[k] + share * (detunes[k + 1] - detunes[k])
            return float(detune), float(wrap_degrees(phases[k] + share * (phases[k + 1] - phases[k])))
    if excess[-1] == 0.0:
        return float(detunes[-1]), float(wrap_degrees(phases[-1]))
    raise MeasureError(f"{name}: the tracking sampler does not flip over the points held")


# Runs with the presence flops alone

def presence_scan(setup, curve, vctrl, detunes, length=4.5, hold=3.4):
    """PlateauReads of the presence flops on held plateaus at detunes (rising), the ring acquiring at vctrl."""
    cycle = setup.cycle
    plateaus = [Plateau(vctrl, ACQUIRE * cycle)]
    plateaus += [Plateau(vctrl_for_detune(setup, curve, d), length * cycle) for d in detunes]
    plateaus[1].ramp = APPROACH * cycle
    job = Job("presence", plateaus, list(INPUT + alnyx.lockedge.RING) + list(PRESENCE), samplers="presence")
    run_job(setup, job)
    return plateau_reads(setup, job, [None] + list(detunes), hold)


def flip_near(setup, curve, vctrl, centre, half, code, spacing, name, say, count=5):
    """Detune, offset from the centre (input degrees), sense and plateau spacing (%) of the tracking sampler's flip at code.

    count held plateaus at code (an odd number) lie spacing apart around the
    centre, one of them on it, so the flip and the centre's phase come from
    the same run. The trim is set before the run starts, because the trim's
    bias takes far longer than a plateau to settle after a code change.
    Where the flip lies beyond the plateaus, a second run spreads five of
    them to 0.8 of the half width either side, reached by a slow ramp.
    Returns None where neither run holds the flip.
    """
    for number, (gap, points, approach) in enumerate(((spacing, count, None), (0.4 * half, 5, APPROACH))):
        detunes = [centre + gap * (k - points // 2) for k in range(points)]
        reads = track_scan(setup, curve, vctrl, detunes, code, f"{name}{number}", approach=approach)
        say(f"code {code}: " + ", ".join(f"{r.detune:+.3f}% {r.sample:.2f}" for r in reads if r.hold.locked))
        try:
            detune, phase = scan_flip(reads, name)
        except MeasureError as error:
            say(f"code {code}: {error}")
            continue
        middle = reads[points // 2].hold.phase_deg
        return detune, float(wrap_degrees(phase - middle)), reads[-1].sample > reads[0].sample, gap
    return None


def centring(setup, curve, vctrl, centre, half, timing, flop, guess, say):
    """The trim code whose flip lies nearest the lock centre, with that flip, as centring finds it.

    Each step sets one code from the start of a run, finds where its flip
    lies, and moves the code by the ring's lag between that point and the
    centre over the flop's step, until the code stays. The first step holds
    seven plateaus, so that a guess up to 1.2% of detune off still flips
    among them. Returns the code, the
    flip's detune and offset (input degrees), whether the sampler reads high
    above the flip, and the spacing (%) of the plateaus that held the flip.
    """
    top = 2 * setup.mid_code - 1
    code = guess
    tried = {}
    for number in range(3):
        spacing, count = (COARSE_SPACING, 7) if number == 0 else (FINE_SPACING, 5)
        found = flip_near(setup, curve, vctrl, centre, half, code, spacing, f"centre{number}_", say, count=count)
        if found is None:
            raise MeasureError(f"code {code} does not flip within 0.8 of the half width of the centre")
        tried[code] = found
        move = int(round((timing.lag_at(centre) - timing.lag_at(found[0])) / flop.step_ps))
        say(f"code {code} flips at {found[0]:+.3f}%, {found[1]:+.1f} deg from the centre, so the code moves by {move}")
        if move == 0 and number:
            break
        code = min(max(code + move, 0), top)
        if code in tried:
            break
    best = min(tried, key=lambda c: abs(tried[c][1]))
    return (best,) + tried[best]
