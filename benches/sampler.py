#!/usr/bin/env python3
# Tracking sampler bench

import argparse
import os
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import alnyx.lockedge  # noqa: E402
from alnyx.lockedge import (  # noqa: E402
    GAIN_GUESS,
    SAMPLE,
    SURVEY,
    VCTRL_MID,
    Setup,
    band_search,
    centre_vctrl,
    detune_pct,
    edge_search,
    edges_at,
    vctrl_for_detune,
)
from alnyx.measure import MeasureError  # noqa: E402
from alnyx.presence import presence_figures  # noqa: E402
from alnyx.sampler import (  # noqa: E402
    TAPS,
    bracket,
    centring,
    fit_curve,
    flop_flips,
    reads_above_flip,
    recorded_reads,
    settling_point,
    timing_from_reads,
)
from alnyx.spice import Corner, SimulationError  # noqa: E402
from alnyx.waves import WaveformError  # noqa: E402

TEMPERATURES = (-40.0, 125.0)
SURVEY_HOLD = 3.4
FINE_SURVEY = (0.4, 0.8, 1.2, 1.6, 2.0)
LOW_SURVEY = (1.2, 2.4, 3.6, 4.8, 6.0, 7.2, 8.4)
# The free-running VCTRL rises about 0.9 mV/K, so a drift run starts its staircase there
VCTRL_PER_KELVIN = 0.9e-3


def say(text):
    print(f"sampler: {text}", flush=True)


def netlist_kind():
    """Schematic unless signoff hands over an extracted netlist."""
    name = Path(os.environ.get("SIGNOFF_NETLIST", "")).name
    return "extracted" if "extract" in name or "rc" in name.split(".") else "schematic"


def window(setup, vctrl, curve, record, brackets=None, **options):
    """The two lock edges at a held VCTRL as absolute detunes (%), and their brackets where brackets is a list."""
    reference = float(detune_pct(setup.fin, curve.frequency(vctrl)))
    found = []
    low, high = edges_at(setup, vctrl, curve, record=record, brackets=found, **options)
    if brackets is not None:
        brackets += [tuple(sorted(value + reference for value in pair)) for pair in found]
    return low + reference, high + reference


def drift_survey(hot, vctrl, curve, side, record):
    """One edge at the temperature of hot, surveyed with the tracking flop, in 0.4% steps where fewer than two 1.2% steps lock."""
    survey = SURVEY if side > 0 else LOW_SURVEY
    for number in range(2):
        found = []
        edge, pair = edge_search(hot, curve, vctrl, side, rounds=0, survey=survey, save=TAPS, samplers="track",
                                 sampler_save=[SAMPLE], record=found)
        reads = recorded_reads(hot, found, SURVEY_HOLD)
        if sum(r.hold.locked for r in reads) >= 2 or survey == FINE_SURVEY:
            record += found
            return edge, pair
        say(f"{hot.temp:g} C: {sum(r.hold.locked for r in reads)} {'high' if side > 0 else 'low'} survey points lock, "
            f"so that survey steps 0.4% instead")
        survey = FINE_SURVEY


def drift_at(setup, corner, temp, vctrl, code, rising, folder, tempco):
    """Offset at temp of the settling point with code from that temperature's lock centre.

    The edges and the flip both come from surveys whose plateaus lie 1.2%
    apart (0.4% on a side where fewer than two of those lock) and carry the
    tracking sampler at code. Only a flip in the direction that the sampler
    flips at the corner's centre (rising) is a settling point. The low side
    is surveyed first, and the high side only where the low side leaves a
    settling point possible, since one that lies beyond the low edge needs
    neither the high edge nor a centre. Returns the offset between the
    middles of the brackets, its largest value over every end of them (the
    figure), the edges (the high one None where it was not surveyed), the
    readings, and the free-running VCTRL at temp; the offsets are None where
    the sampler does not flip that way inside the lock range. The staircase
    for that VCTRL starts tempco (V/K) times the temperature step from vctrl.
    """
    hot = Setup(corner, corner.netlist, folder, setup.fin, setup.vin_pp, band=setup.band, temp=temp)
    try:
        vctrl_t, curve_t = centre_vctrl(hot, vctrl + tempco * (temp - corner.temp), iterations=4)
        record = []
        low, _ = drift_survey(hot, vctrl_t, curve_t, -1, record)
        reads = recorded_reads(hot, record, SURVEY_HOLD)

        # Stop where every locked point of the low side reads as the sampler does above its settling point
        beyond = reads_above_flip(reads, rising)
        high = None
        if not beyond:
            high, _ = drift_survey(hot, vctrl_t, curve_t, +1, record)
            reads = recorded_reads(hot, record, SURVEY_HOLD)
    finally:
        setup.cpu += hot.cpu
        setup.runs += hot.runs
    say(f"{temp:g} C surveys: " + ", ".join(
        f"{r.detune:+.2f}% " + (f"{r.sample:.2f} {r.lag_ps:+.2f} ps" if r.hold.locked else "slips") for r in reads))
    locked = [r for r in reads if r.hold.locked]
    if len(locked) < 1:
        raise MeasureError(f"{temp:g} C: no survey plateau locked")
    if beyond:
        say(f"{temp:g} C: the sampler reads {'high' if rising else 'low'} from the low edge, below {locked[0].detune:+.2f}%, "
            f"to {locked[-1].detune:+.2f}%, so the loop would settle beyond the low edge, and the high side is not surveyed")
        return None, None, (low, high), reads, vctrl_t
    if len(locked) < 2:
        raise MeasureError(f"{temp:g} C: {len(locked)} survey plateaus locked")
    inner = (locked[0].detune, locked[-1].detune)
    outer = (max([r.detune for r in reads if r.detune < inner[0]], default=None),
             min([r.detune for r in reads if r.detune > inner[1]], default=None))
    if None in outer:
        raise MeasureError(f"{temp:g} C: the surveys do not bracket both edges")
    flips = bracket(reads, "sample", rising=rising, near=0.5 * (low + high))
    if flips is None:
        say(f"{temp:g} C: the sampler does not flip {'up' if rising else 'down'} between {inner[0]:+.2f}% and "
            f"{inner[1]:+.2f}%, so the loop has no settling point inside the lock range")
        return None, None, (low, high), reads, vctrl_t
    phase = phase_curve(locked)

    # Offset from each end of the centre's bracket to each end of the flip's
    centres = [0.5 * (a + b) for a in (inner[0], outer[0]) for b in (inner[1], outer[1])]
    offsets = [phase(f) - phase(c) for f in flips for c in centres]
    nominal = phase(0.5 * sum(flips)) - phase(0.5 * (low + high))
    return nominal, max(abs(value) for value in offsets), (low, high), reads, vctrl_t


def phase_curve(reads):
    """Injection phase against detune through locked reads, unwrapped, by interpolation."""
    ordered = sorted(reads, key=lambda r: r.detune)
    detunes = np.array([r.detune for r in ordered])
    phases = np.degrees(np.unwrap(np.radians([r.hold.phase_deg for r in ordered])))
    if detunes.size < 2 or np.any(np.diff(detunes) <= 0):
        raise MeasureError("the phase curve needs two or more distinct locked detunes")
    return lambda detune: float(np.interp(detune, detunes, phases))


def main():
    parser = argparse.ArgumentParser(description="Alnyx tracking sampler bench")
    parser.add_argument("--fin", type=float, default=float(os.environ.get("SIGNOFF_FIN", 1.6e9)))
    parser.add_argument("--vin", type=float, default=0.2, help="differential input, V peak to peak")
    parser.add_argument("--folder", default="build/sampler")
    args = parser.parse_args()

    # Run one simulation at a time, because signoff runs the two input frequencies side by side
    alnyx.lockedge.SLOTS = threading.BoundedSemaphore(1)

    missing = []
    try:
        corner = Corner.from_environment()
        folder = Path(os.environ.get("SIGNOFF_DIR", args.folder))
        setup = Setup(corner, corner.netlist, folder, args.fin, args.vin)
        top = 2 * setup.mid_code - 1
        mid = setup.mid_code
        ring_hz = args.fin / 4
        say(f"corner {corner.name}, {args.fin / 1e9:g} GHz, {args.vin * 1e3:g} mVpp, {len(setup.pins)} trim bits")

        # Choose the band and find the lock window, reading the ring's timing on the way
        setup.band, hz = band_search(setup)
        vctrl, curve = centre_vctrl(setup, VCTRL_MID + (hz - args.fin / 4) / GAIN_GUESS)
        record = []
        brackets = []
        low, high = window(setup, vctrl, curve, record, brackets=brackets, save=TAPS, surveys=(LOW_SURVEY, SURVEY))
        centre = 0.5 * (low + high)
        half = 0.5 * (high - low)
        centre_error = 0.5 * max(b - a for a, b in brackets)
        say(f"band {setup.band}, VCTRL {vctrl:.4f} V at the free-running target, lock edges {low:+.3f}% and {high:+.3f}%, "
            f"centre {centre:+.3f}%")
        say("edge brackets " + " and ".join(f"{a:+.3f}% to {b:+.3f}%" for a, b in brackets)
            + f", so the centre is known to {centre_error:.3f}%")
        reads = recorded_reads(setup, record, SURVEY_HOLD)
        timing = timing_from_reads(reads)
        say("TAP0 lag on the TAP7/TAP1 midpoint: " + ", ".join(
            f"{d:+.3f}% {lag:+.2f} ps {phase:.1f} deg" for d, lag, phase in zip(timing.detunes, timing.lags_ps, timing.phases_deg)))

        # Presence and slip readings across the lock range, and with the input stopped
        centre_v = vctrl_for_detune(setup, curve, centre)
        # Leave the presence figures out where they cannot be read, so that only their rows fail
        try:
            presence = presence_figures(setup, curve, low, high, say)
        except MeasureError as error:
            presence = {}
            say(f"no presence figures: {error}")

        # Map the flop's flip point against code
        # Refine the mid code alone, since the ends serve only the step and the range (4 ps over 255 codes)
        flips, cpu = flop_flips(corner, corner.netlist, folder, ring_hz, [0, mid, top], fine_codes=[mid])
        setup.cpu += cpu
        say("flop flip against code: " + ", ".join(f"{c}: {flips[c]:+.2f} ps" for c in sorted(flips)) + f", {cpu:.1f} s CPU")
        try:
            flop = fit_curve(sorted(flips), [flips[c] for c in sorted(flips)])
        except MeasureError as error:
            flop = None
            say(f"no trim curve, so no untrimmed offset, centring or drift: {error}")
            missing.append(f"the corner's own temperature: no trim curve ({error})")
        untrimmed = code = None
        drifts = []
        if flop is not None:
            try:
                untrimmed = settling_point(timing, flop.flip(mid), low, high, centre)
                say(f"mid code {mid}: predicted to settle at {untrimmed.detune:+.3f}% "
                    f"({untrimmed.offset_deg:+.1f} deg{untrimmed.note})")
            except MeasureError as error:
                untrimmed = None
                say(f"mid code {mid}: no settling point, because {error}")

            # Trim step as a settling-point move at the centre, and the trim's reach against the ring's lag over the window
            slope, per_pct = timing.local_slopes(centre)
            step_deg = abs(flop.step_ps / slope * per_pct)
            lags = [timing.lag_at(d) for d in np.linspace(low, high, 41)]
            reach = sorted((flop.flip(0), flop.flip(top)))
            covered = reach[0] <= min(lags) and max(lags) <= reach[1]
            say(f"trim step {abs(flop.step_ps):.3f} ps, {step_deg:.2f} input degrees at the centre "
                f"({slope:+.2f} ps/%, {per_pct:+.1f} deg/%)")
            say(f"trim range {flop.range_ps:.1f} ps (flips {reach[0]:+.1f} to {reach[1]:+.1f} ps) against TAP0 lags of "
                f"{min(lags):+.1f} to {max(lags):+.1f} ps across the lock range: " + ("covered" if covered else "not covered"))

            # Find the code whose flip lies at the centre, starting from the flop curve's code for the centre's lag
            guess = flop.code_for(timing.lag_at(centre), top)
            try:
                code, flip_detune, centred, rising, gap = centring(setup, curve, centre_v, centre, half, timing, flop,
                                                                   guess, say)
                resolution = abs(per_pct) * (0.5 * gap + centre_error)
                say(f"centring finds code {code} (the flop curve gave {guess}), which flips at {flip_detune:+.3f}%, "
                    f"{centred:+.1f} deg from the centre, to {resolution:.1f} deg (the flip to {0.5 * gap:.2f}% "
                    f"and the centre to {centre_error:.3f}%)")
            except MeasureError as error:
                say(f"centring finds no code: {error}")
                missing.append(f"the corner's own temperature: centring finds no code ({error})")
            temperatures = TEMPERATURES if code is not None else ()

            # Keep the band and code and find the offset at both ends of the temperature range
            tempco = VCTRL_PER_KELVIN
            for temp in temperatures:
                if abs(temp - corner.temp) < 1.0:
                    drifts.append(abs(centred))
                    say(f"{temp:g} C is the corner's own temperature: {centred:+.1f} deg")
                    continue
                try:
                    nominal, worst, (low_t, high_t), reads_t, vctrl_t = drift_at(setup, corner, temp, vctrl, code,
                                                                                 rising, folder / f"t{temp:g}", tempco)
                    tempco = (vctrl_t - vctrl) / (temp - corner.temp)
                    say(f"{temp:g} C: free-running VCTRL {vctrl_t:.4f} V, {tempco * 1e3:+.2f} mV/K from the corner's")
                    if high_t is not None:
                        timing_t = timing_from_reads(reads_t)
                        say(f"{temp:g} C: TAP0 lag {timing_t.lag_at(0.5 * (low_t + high_t)):+.2f} ps at that temperature's "
                            f"centre, {timing.lag_at(centre):+.2f} ps at the corner's")
                except (SimulationError, WaveformError, MeasureError) as error:
                    missing.append(f"{temp:g} C: {error}")
                    say(f"no offset at {temp:g} C, band {setup.band}: {error}")
                    continue
                if nominal is None:
                    missing.append(f"{temp:g} C: the settling point lies beyond the lock range")
                    continue
                drifts.append(worst)
                say(f"{temp:g} C: lock edges {low_t:+.2f}% and {high_t:+.2f}%, code {code} settles {nominal:+.1f} deg "
                    f"from the centre, at most {worst:.1f} over the brackets")
    except (SimulationError, WaveformError, MeasureError) as error:
        print(f"sampler: failed: {error}", file=sys.stderr)
        return 1

    figures = {}
    if untrimmed is not None:
        figures["offset_deg"] = abs(untrimmed.offset_deg)
        figures["signed_offset_deg"] = untrimmed.offset_deg
    if code is not None:
        figures["centred_offset_deg"] = abs(centred)
        figures["signed_centred_offset_deg"] = centred
        figures["centring_code"] = code
        figures["centred_offset_resolution_deg"] = resolution
    figures.update({
        "low_edge_pct": low,
        "high_edge_pct": high,
        "centre_pct": centre,
        "centre_resolution_pct": centre_error,
        "width_pct": high - low,
        "ring_lag_centre_ps": timing.lag_at(centre),
        "flop_flip_mid_ps": flips[mid],
        "band": setup.band,
        "vctrl_v": vctrl,
        "cpu_s": setup.cpu,
    })
    if flop is not None:
        figures.update({
            "trim_step_ps": abs(flop.step_ps),
            "trim_step_deg": step_deg,
            "trim_range_ps": flop.range_ps,
            "trim_covers_window": int(covered),
            "ring_lag_min_ps": min(lags),
            "ring_lag_max_ps": max(lags),
            "ring_lag_slope_ps_per_pct": slope,
            "phase_slope_deg_per_pct": per_pct,
        })
    figures.update(presence)
    if not missing:
        figures["centred_drift_deg"] = max(drifts)
    say(f"figures from the {netlist_kind()} netlist, {setup.runs} lock-edge runs")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Leave a figure out where it could not be measured, so its row fails as not measured
    if untrimmed is None:
        say("no untrimmed offset figure, because the loop has no settling point at mid code")
    for reason in missing:
        say(f"no centred drift figure, because there is no offset at {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
