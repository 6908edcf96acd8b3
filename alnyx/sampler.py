"""Injection phase detector: lock centre, decision timing, trim and settling."""

from dataclasses import dataclass, field

import numpy as np

from alnyx.lockedge import RING, logical_lines, plateau_lock, input_edges, ring_edges
from alnyx.measure import MeasureError, crossings

SAMPLE = "v(sample)"


@dataclass
class Adler:
    """Injection phase against detune, detune = centre + half * sin(phase - phase0)."""
    centre: float
    half: float
    phase0: float
    residual: float

    def fraction(self, detune):
        return (np.asarray(detune, dtype=float) - self.centre) / self.half

    def offset_deg(self, detune):
        """Injection phase at detune less that at the centre, in input degrees.

        A detune beyond the fitted lock range raises, since the loop then has
        no settling point there.
        """
        fraction = float(self.fraction(detune))
        if abs(fraction) >= 1.0:
            raise MeasureError(f"{detune:+.3f} lies {fraction:+.2f} half widths from the centre, outside the lock range")
        return float(np.degrees(np.arcsin(fraction)))


def adler_fit(detunes, phases_deg, steps=721):
    """Fit Adler's curve to locked plateaus by a search over phase0.

    For a given phase0 the detune is linear in the centre and the half width,
    so each trial is a least-squares solve, and the trial with the smallest
    residual wins. Phases are unwrapped in detune order first.
    """
    detunes = np.asarray(detunes, dtype=float)
    order = np.argsort(detunes)
    detunes = detunes[order]
    if detunes.size < 3 or np.unique(detunes).size < 3:
        raise MeasureError(f"an Adler fit needs three distinct locked plateaus, not {np.unique(detunes).size}")
    phases = np.unwrap(np.radians(np.asarray(phases_deg, dtype=float)[order]))
    if np.any(~np.isfinite(phases)):
        raise MeasureError("a locked plateau has no phase")
    span = phases.max() - phases.min()
    if span >= np.pi:
        raise MeasureError(f"the locked phases span {np.degrees(span):.0f} degrees, more than a lock range holds")
    best = None
    middle = 0.5 * (phases.max() + phases.min())
    for phase0 in np.linspace(middle - np.pi / 2, middle + np.pi / 2, steps):
        design = np.column_stack([np.ones_like(phases), np.sin(phases - phase0)])
        solution, _, _, _ = np.linalg.lstsq(design, detunes, rcond=None)
        centre, half = solution
        if half <= 0:
            continue
        # Every locked point must lie inside the fitted range
        if np.any(np.abs(phases - phase0) >= np.pi / 2):
            continue
        residual = float(np.sqrt(np.mean((design @ solution - detunes) ** 2)))
        if best is None or residual < best.residual:
            best = Adler(float(centre), float(half), float(np.degrees(phase0)), residual)
    if best is None:
        raise MeasureError("no Adler curve with a positive half width fits the locked plateaus")
    return best


@dataclass
class Decision:
    """The detector on one held plateau."""
    locked: bool
    phase_deg: float
    blend_ps: float
    stage_ps: float
    master_v: float
    sample: float
    early_deg: float
    late_deg: float
    hold_first_deg: float
    hold_last_deg: float
    kept: bool
    cycles: list = field(default_factory=list)


# A locked plateau's injection phase moves less than this over its hold window
WALK_DEG = 8.0


def walk_deg(read):
    """How far the injection phase moves over a plateau's hold window, in input degrees.

    The hold latch's clock comes from the ring and the decision from the
    receiver, so the spread of the close after the decision is the walk.
    """
    return read.hold_last_deg - read.hold_first_deg


def held_reads(reads, origin=0.0, limit=WALK_DEG):
    """The (detune, read) pairs that hold lock, in detune order.

    Each side of origin is walked outward, and it ends at the first plateau
    that slips or whose phase walks more than limit, since a plateau beyond
    a slip can lock again on a phase that is still moving.
    """
    kept = []
    for side in (-1, +1):
        ordered = sorted(((w, r) for w, r in reads if (w - origin) * side > 0 or (side > 0 and w == origin)),
                         key=lambda pair: abs(pair[0] - origin))
        for where, r in ordered:
            if not r.locked:
                break
            walk = walk_deg(r)
            if not np.isfinite(walk):
                raise MeasureError(f"the locked plateau at {where:+.3f} has no hold close to read its walk")
            if walk > limit:
                break
            kept.append((where, r))
    return sorted(kept, key=lambda pair: pair[0])


def detector_nets(top_text, cell="ipd"):
    """Instance name and enable net of the detector in the top level."""
    for line in logical_lines(top_text):
        fields = line.split()
        nets = [field for field in fields[1:] if "=" not in field]
        if fields[0][0].upper() == "X" and nets and nets[-1].lower() == cell:
            if len(nets) < 11:
                raise MeasureError(f"{fields[0]} has {len(nets) - 1} pins, too few for an {cell}")
            return fields[0].lower(), nets[9].lower()
    raise MeasureError(f"no {cell} instance in the top level")


def detector_save(instance, enable):
    """Vectors that the decision timing reads beside the input and stage 1."""
    inner = [f"v({instance}.{net})" for net in ("ckp", "ckn", "bp", "bn", "mp", "mn", "hckp", "hckn")]
    return ["v(vbn)", SAMPLE, f"v({enable})"] + inner


def first_after(times, after):
    later = times[times > after]
    if later.size == 0:
        raise MeasureError(f"no edge after {after * 1e9:.3f} ns")
    return float(later[0])


def decision(table, span, hold, fin, instance, enable, threshold):
    """Decision timing on one plateau, over the last hold seconds.

    Each ring cycle's kept decision is the clock stage's first falling
    crossing after stage 1's rising crossing. blend_ps is the time from it to
    the blend stage's rising crossing nearest it, stage_ps the time from stage
    1's crossing to that blend crossing (which the trim moves and the ring's
    phase does not), and master_v the master's differential output at the
    decision, whose sign it keeps. The hold latch closes on its clock's
    rising crossing and opens again on the falling one. hold_first_deg and
    hold_last_deg give the earliest and latest close after the kept
    decision, and early_deg and late_deg place the enable's rising edge after
    the close and before the opening, all in input degrees. The kept decision
    reaches SAMPLE when every close falls before the next decision and every
    enable inside the hold. sample is the share of kept decisions that SAMPLE
    reads high half an input period after the enable.
    """
    t = table["time"]
    begin, end = span
    start = end - hold
    clock = table[f"v({instance}.ckp)"] - table[f"v({instance}.ckn)"]
    blend = table[f"v({instance}.bp)"] - table[f"v({instance}.bn)"]
    master = table[f"v({instance}.mp)"] - table[f"v({instance}.mn)"]
    hold_clock = table[f"v({instance}.hckp)"] - table[f"v({instance}.hckn)"]
    stage = table[RING[0]] - table[RING[1]]
    falls = crossings(t, clock, 0.0, "fall", 0.02)
    rises = crossings(t, blend, 0.0, "rise", 0.02)
    closes = crossings(t, hold_clock, 0.0, "rise", 0.02)
    opens = crossings(t, hold_clock, 0.0, "fall", 0.02)
    enables = crossings(t, table[f"v({enable})"], threshold, "rise", 0.1 * threshold)
    firsts = crossings(t, stage, 0.0, "rise", 0.05)
    firsts = firsts[(firsts >= start) & (firsts <= end - 1.5 / fin * 4)]
    if firsts.size < 1:
        raise MeasureError(f"no stage 1 crossing to read the detector at {end * 1e9:.1f} ns")
    period = 1.0 / fin
    hold_state = plateau_lock(input_edges(table), ring_edges(table), span, hold)
    blends, stages, masters, holds, early, late, samples, cycles = [], [], [], [], [], [], [], []
    for first in firsts:
        when = first_after(falls, first)
        nearest = rises[np.argmin(np.abs(rises - when))] if rises.size else np.nan
        blends.append((nearest - when) * 1e12)
        stages.append((nearest - first) * 1e12)
        masters.append(float(np.interp(when, t, master)))

        # Skip a close beyond the table on a plateau that slips, where the hold clock drifts against the decisions
        try:
            close = first_after(closes, when)
            opening = first_after(opens, close)
            strobe = first_after(enables, close - 0.5 * (4 * period - (opening - close)))
        except MeasureError:
            if hold_state.locked:
                raise
            holds.append(np.nan)
            early.append(np.nan)
            late.append(np.nan)
            continue
        holds.append((close - when) / period * 360.0)

        # The enable search starts midway through the gap before the close, so an early enable reads negative
        early.append((strobe - close) / period * 360.0)
        late.append((opening - strobe) / period * 360.0)
        samples.append(float(np.interp(strobe + 0.5 * period, t, table[SAMPLE])) > threshold)
        cycles.append((when, blends[-1], stages[-1], samples[-1]))
    kept = all(0 < h < 360 for h in holds) and all(e > 0 for e in early) and all(d > 0 for d in late)
    return Decision(hold_state.locked, hold_state.phase_deg, float(np.median(blends)), float(np.median(stages)),
                    float(np.median(masters)), float(np.mean(samples)) if samples else np.nan,
                    float(np.min(early)), float(np.min(late)), float(np.min(holds)), float(np.max(holds)), kept, cycles)


def ramp_aperture(timings, highs, misses=2):
    """Blend timing (ps) at which the kept decision changes, from single decisions on a code ramp.

    SAMPLE reads high when the blend crosses after the aperture, so the
    decisions sorted by timing split into lows and then highs. The split
    that leaves the fewest decisions on the wrong side wins, and the
    aperture is the mean of the two timings beside it (of every tied split).
    Near the aperture a decision can alternate, so up to misses decisions
    may lie on the wrong side. Returns (aperture, the timings around the
    split, decisions on the wrong side).
    """
    timings = np.asarray(timings, dtype=float)
    highs = np.asarray(highs, dtype=bool)
    if timings.size != highs.size or timings.size < 2:
        raise MeasureError("a ramp needs two or more decisions with one timing each")
    if np.any(~np.isfinite(timings)):
        raise MeasureError("a decision on the ramp has no blend timing")
    if highs.all() or not highs.any():
        level = "high" if highs.all() else "low"
        raise MeasureError(f"SAMPLE reads {level} at every decision of the ramp, from {timings.min():+.1f} to "
                           f"{timings.max():+.1f} ps, so the ramp does not cross the aperture")
    order = np.argsort(timings, kind="stable")
    timings, highs = timings[order], highs[order]
    # Count the highs below and the lows above each split
    wrong = np.array([np.count_nonzero(highs[:k]) + np.count_nonzero(~highs[k:]) for k in range(1, timings.size)])
    fewest = int(wrong.min())
    if fewest > misses:
        raise MeasureError(f"{fewest} decisions of the ramp lie on the wrong side of the best split, so SAMPLE "
                           "does not follow the blend timing")

    # Splits that tie, around an alternating decision, share the aperture
    best = np.flatnonzero(wrong == fewest)
    middles = 0.5 * (timings[best] + timings[best + 1])
    return float(np.mean(middles)), (float(timings[best[0]]), float(timings[best[-1] + 1])), fewest


def flip_point(axis, errors):
    """Where the timing errors (ps) cross zero along axis, by a line through the two plateaus around it.

    The errors must change sign once between neighbours in axis order.
    """
    axis = np.asarray(axis, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if axis.size != errors.size or axis.size < 2:
        raise MeasureError("a flip needs two or more plateaus with one error each")
    order = np.argsort(axis)
    axis, errors = axis[order], errors[order]
    change = np.flatnonzero(np.sign(errors[1:]) != np.sign(errors[:-1]))
    if change.size == 0:
        side = "after" if errors[0] > 0 else "before"
        raise MeasureError(f"the blend crosses {side} the decision on every plateau, so the flip lies outside them")
    if change.size > 1:
        raise MeasureError(f"the timing error changes sign {change.size} times across the plateaus")
    k = int(change[0])
    return float(axis[k] - errors[k] * (axis[k + 1] - axis[k]) / (errors[k + 1] - errors[k]))


def slope_at(axis, errors, where):
    """Slope of errors against axis from the two plateaus nearest where on either side, or the end pair."""
    axis = np.asarray(axis, dtype=float)
    errors = np.asarray(errors, dtype=float)
    order = np.argsort(axis)
    axis, errors = axis[order], errors[order]
    if axis.size < 2:
        raise MeasureError("a slope needs two plateaus")
    k = int(np.clip(np.searchsorted(axis, where) - 1, 0, axis.size - 2))
    return float((errors[k + 1] - errors[k]) / (axis[k + 1] - axis[k]))


def settling_time(t, current, step_at, tolerance, period):
    """Time from step_at until current, averaged over each period, stays within tolerance of its final value.

    The final value is the mean of the last two periods' averages, and the
    averages over the last quarter of the run must agree within tolerance.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    starts = np.arange(step_at, t[-1] - period * (1 - 1e-9), period)
    if starts.size < 4:
        raise MeasureError("fewer than four periods after the step")
    grid = np.linspace(0.0, period, 41)
    means = np.array([np.mean(np.interp(start + grid, t, current)) for start in starts])
    final = float(np.mean(means[-2:]))
    tail = means[-max(2, means.size // 4):]
    if tail.max() - tail.min() > tolerance:
        raise MeasureError("the current still moves over the last quarter of the run, so it has not settled")
    outside = np.flatnonzero(np.abs(means - final) > tolerance)
    if outside.size == 0:
        return 0.0, final
    last = int(outside[-1])
    return float(starts[last] + period - step_at), final


def settling_deck(header, netlist, vdd, fin, vbn, steps, stop, output):
    """The detector alone on sine stages and receiver, with trim code steps (time, code) and its tail currents saved."""
    ring = fin / 4
    lines = []
    for bit in range(8):
        points = [(0.0, vdd * (steps[0][1] >> bit & 1))]
        for when, code in steps[1:]:
            points += [(when, points[-1][1]), (when + 50e-12, vdd * (code >> bit & 1))]
        lines.append(f"Vtrim{bit} TRIM{bit} 0 pwl(" + " ".join(f"{a:.6e} {b:g}" for a, b in points) + ")")
    currents = ["@m.xdut.xm1s.msky130_fd_pr__nfet_01v8[id]", "@m.xdut.xm2s.msky130_fd_pr__nfet_01v8[id]"]
    return f"""* Alnyx detector trim settling
.include {header}
.include {netlist}
.option method=trap

* supply and the ring's tail bias at the corner
Vdd VDD 0 {vdd:g}
Vbn VBN 0 {vbn:.4f}

* stages 1 to 3 and the receiver as sines through their own output resistance
Vs1p s1p_src 0 sin({vdd - 0.45:.3f} 0.45 {ring:.6e} 0 0 0)
Vs1n s1n_src 0 sin({vdd - 0.45:.3f} 0.45 {ring:.6e} 0 0 180)
Vs2p s2p_src 0 sin({vdd - 0.45:.3f} 0.45 {ring:.6e} 0 0 -45)
Vs2n s2n_src 0 sin({vdd - 0.45:.3f} 0.45 {ring:.6e} 0 0 135)
Vs3p s3p_src 0 sin({vdd - 0.45:.3f} 0.45 {ring:.6e} 0 0 -90)
Vs3n s3n_src 0 sin({vdd - 0.45:.3f} 0.45 {ring:.6e} 0 0 90)
Vrxp rxp_src 0 sin({vdd - 0.35:.3f} 0.2 {fin:.6e} 0 0 0)
Vrxn rxn_src 0 sin({vdd - 0.35:.3f} 0.2 {fin:.6e} 0 0 180)
R1p s1p_src S1P 5k
R1n s1n_src S1N 5k
R2p s2p_src S2P 5k
R2n s2n_src S2N 5k
R3p s3p_src S3P 5k
R3n s3n_src S3N 5k
Rxp rxp_src RXP 8k
Rxn rxn_src RXN 8k
Ven EN 0 pulse(0 {vdd:g} 0 50p 50p {0.5 / ring - 50e-12:.4e} {1 / ring:.4e})
{chr(10).join(lines)}

XDUT S1P S1N S2P S2N S3P S3N RXP RXN VBN EN VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 Q QB VDD 0 ipd
Cq Q 0 5f
Cqb QB 0 5f

.control
save {' '.join(currents)}
tran {1 / fin / 50:.4e} {stop:.4e}
wrdata {output} {' '.join(currents)}
quit
.endc
.end
""", currents

