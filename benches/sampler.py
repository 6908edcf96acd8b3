#!/usr/bin/env python3
# Tracking sampler bench

import argparse
import os
import sys
import threading
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import alnyx.lockedge  # noqa: E402
from alnyx.lockedge import (  # noqa: E402
    ACQUIRE,
    GAIN_GUESS,
    INPUT,
    VCTRL_MID,
    Job,
    Plateau,
    Setup,
    band_search,
    centre_vctrl,
    detune_pct,
    edges_at,
    flip_scan,
    input_edges,
    locked_flip,
    ring_edges,
    run_job,
)
from alnyx.measure import MeasureError, circular_mean_degrees, edge_phase_degrees, frequency  # noqa: E402
from alnyx.sampler import (  # noqa: E402
    degrees_per_pct,
    flop_curve,
    flop_flips,
    ring_timing,
    settling_point,
)
from alnyx.spice import Corner, SimulationError  # noqa: E402
from alnyx.waves import WaveformError  # noqa: E402

TEMPERATURES = (-40.0, 125.0)


def say(text):
    print(f"sampler: {text}", flush=True)


def netlist_kind():
    """Schematic unless signoff hands over an extracted netlist."""
    name = Path(os.environ.get("SIGNOFF_NETLIST", "")).name
    return "extracted" if "extract" in name or "rc" in name.split(".") else "schematic"


def phase_away_from_wrap(setup, vctrl):
    """Take stage 2 as the ring's reference edge in every later run when stage 1 locks near 0 degrees.

    The staircases count input periods in each ring period to find slips,
    and a locked phase that drifts across 0 degrees changes that count.
    Stage 2 lies half an input period after stage 1, so its phase is 180
    degrees away. Returns the phase of stage 1 at vctrl.
    """
    cycle = setup.cycle
    job = Job("phase", [Plateau(vctrl, 2 * ACQUIRE * cycle)], list(INPUT + alnyx.lockedge.RING), samplers=False)
    run_job(setup, job)

    # Judge lock by the mean frequency here, since the slip count is what the wrap upsets
    inputs = input_edges(job.table)
    ring = ring_edges(job.table)
    begin, end = job.spans[0]
    held = ring[ring >= end - ACQUIRE * cycle]
    if held.size < 4 or abs(frequency(held) * 4 / setup.fin - 1) > 1e-3:
        raise MeasureError(f"the ring does not lock at {vctrl:.4f} V")
    times, phases = edge_phase_degrees(inputs, ring)
    phase = circular_mean_degrees(phases[times >= end - ACQUIRE * cycle])
    if abs((phase + 180.0) % 360.0 - 180.0) < 90.0:
        alnyx.lockedge.RING = ("v(s2p)", "v(s2n)")
    return phase


def corner_at(corner, temp, folder):
    """The corner with its header's temperature replaced, since an option after it does not override it."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = corner.header.read_text().splitlines()
    found = [number for number, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise MeasureError(f"{corner.header}: expected one .temp line, found {len(found)}")
    lines[found[0]] = f".temp {temp:g}"
    header = folder / f"header_{temp:g}.spice"
    header.write_text("\n".join(lines) + "\n")
    return replace(corner, header=header, temp=temp)


def lock_window(setup, vctrl, curve, near=None):
    """The two lock edges at a held VCTRL as absolute detunes (%)."""
    reference = float(detune_pct(setup.fin, curve.frequency(vctrl)))
    if near is None:
        low, high = edges_at(setup, vctrl, curve)
    else:
        low, high = edges_at(setup, vctrl, curve, near=near, rounds=0)
    return low + reference, high + reference


def main():
    parser = argparse.ArgumentParser(description="Alnyx tracking sampler bench")
    parser.add_argument("--fin", type=float, default=float(os.environ.get("SIGNOFF_FIN", 1.6e9)))
    parser.add_argument("--vin", type=float, default=0.2, help="differential input, V peak to peak")
    parser.add_argument("--folder", default="build/sampler")
    args = parser.parse_args()

    # Run one simulation at a time, because signoff runs the two input frequencies side by side
    alnyx.lockedge.SLOTS = threading.BoundedSemaphore(1)

    try:
        corner = Corner.from_environment()
        folder = Path(os.environ.get("SIGNOFF_DIR", args.folder))
        setup = Setup(corner, corner.netlist, folder, args.fin, args.vin)
        top = 2 * setup.mid_code - 1
        ring_hz = args.fin / 4
        say(f"corner {corner.name}, {args.fin / 1e9:g} GHz, {args.vin * 1e3:g} mVpp, {len(setup.pins)} trim bits")

        # Choose the band and find the lock window at the corner's temperature
        setup.band, hz = band_search(setup)
        vctrl, curve = centre_vctrl(setup, VCTRL_MID + (hz - args.fin / 4) / GAIN_GUESS)
        phase = phase_away_from_wrap(setup, vctrl)
        say(f"stage 1 locks at {phase:.1f} deg at {vctrl:.4f} V, phases are taken from {alnyx.lockedge.RING[0]}")
        low, high = lock_window(setup, vctrl, curve)
        centre = 0.5 * (low + high)
        say(f"band {setup.band}, centre VCTRL {vctrl:.4f} V, lock edges {low:+.3f}% and {high:+.3f}%, centre {centre:+.3f}%")

        # Measure the ring's timing at the sampler inputs across the window, with the ring locked
        timing = ring_timing(setup, curve, vctrl, low, high, "timing")
        say("TAP0 lag on the TAP7/TAP1 midpoint: " + ", ".join(
            f"{d:+.3f}% {lag:+.2f} ps {phase:.1f} deg" for d, lag, phase in zip(timing.detunes, timing.lags_ps, timing.phases_deg)))

        # Map the flop's flip point against code, then settle at mid code and at the code nearest the centre
        flop, cpu = flop_curve(corner, corner.netlist, folder, ring_hz)
        setup.cpu += cpu
        say("flop flip against code: " + ", ".join(f"{c}: {f:+.2f} ps" for c, f in zip(flop.codes, flop.flips_ps)))
        mid = setup.mid_code
        untrimmed = settling_point(timing, flop.flip(mid), low, high, centre)
        guess = flop.code_for(timing.lag_at(centre), top)
        nearby = sorted({min(max(guess + k, 0), top) for k in (-12, -8, -5, -3, -1, 0, 1, 3, 5, 8, 12)})
        flips, cpu = flop_flips(corner, corner.netlist, folder, ring_hz, nearby, name="flop_near")
        setup.cpu += cpu
        points = {code: settling_point(timing, flips[code], low, high, centre) for code in nearby}
        code = min(points, key=lambda c: abs(points[c].detune - centre))
        predicted = points[code]
        if code in (nearby[0], nearby[-1]) and 0 < code < top:
            say(f"code {code} lies at the end of the codes tried, so a nearer one may lie beyond them")
        say(f"mid code {mid}: settles at {untrimmed.detune:+.3f}% ({untrimmed.offset_deg:+.1f} deg{untrimmed.note})")
        say(f"centring code {code}: predicted to settle at {predicted.detune:+.3f}% ({predicted.offset_deg:+.1f} deg{predicted.note})")

        # Confirm the chosen code on the deck with the samplers, VCTRL held at points around the prediction
        spacing = max(0.03, 0.04 * (high - low))
        detunes = [predicted.detune + spacing * (k - 4) for k in range(9)]
        detunes = [d for d in detunes if low < d < high]
        found = flip_scan(setup, curve, vctrl, detunes, code, "confirm", approach=8.0)
        say("confirm: " + ", ".join(f"{r.detune:+.3f}% {r.sample:.2f}" for r in found))
        if len({r.sample >= 0.5 for r in found}) == 1:
            # Look across the whole window when the flip lies beyond the points around the prediction
            detunes = [centre + 0.5 * (high - low) * f for f in (-0.8, -0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6, 0.8)]
            found = flip_scan(setup, curve, vctrl, detunes, code, "confirm_wide", approach=8.0)
            say("confirm across the window: " + ", ".join(f"{r.detune:+.3f}% {r.sample:.2f}" for r in found))
        flip_detune, flip_phase = locked_flip(found, "confirm")
        centred = float(((flip_phase - timing.phase_at(centre)) + 180.0) % 360.0 - 180.0)
        say(f"the sampler flips at {flip_detune:+.3f}%, {centred:+.1f} deg from the centre")

        # Trim step and range as settling-point moves at this corner
        per_pct = degrees_per_pct(timing)
        slope = timing.lag_slope_ps_per_pct
        step_deg = abs(flop.step_ps / slope * per_pct)
        range_deg = abs(flop.range_ps / slope * per_pct)

        # Keep the code and find the offset at both ends of the temperature range
        drifts = []
        missing = []
        for temp in TEMPERATURES:
            if abs(temp - corner.temp) < 1.0:
                drifts.append(centred)
                say(f"{temp:g} C is the corner's own temperature: {centred:+.1f} deg")
                continue
            try:
                corner_t = corner_at(corner, temp, folder / f"t{temp:g}")
                hot = Setup(corner_t, corner.netlist, folder / f"t{temp:g}", args.fin, args.vin, band=setup.band)
                try:
                    vctrl_t, curve_t = centre_vctrl(hot, vctrl)
                    low_t, high_t = lock_window(hot, vctrl_t, curve_t, near=(low, high))
                    centre_t = 0.5 * (low_t + high_t)
                    timing_t = ring_timing(hot, curve_t, vctrl_t, low_t, high_t, "timing")
                    flips_t, cpu = flop_flips(corner_t, corner.netlist, hot.folder, ring_hz, [code], name="flop")
                    setup.cpu += cpu
                finally:
                    setup.cpu += hot.cpu
            except (SimulationError, WaveformError, MeasureError) as error:
                missing.append(f"{temp:g} C: {error}")
                say(f"no offset at {temp:g} C, band {setup.band}: {error}")
                continue
            point = settling_point(timing_t, flips_t[code], low_t, high_t, centre_t)
            drifts.append(point.offset_deg)
            say(f"{temp:g} C: lock edges {low_t:+.3f}% and {high_t:+.3f}%, code {code} settles at "
                f"{point.detune:+.3f}% ({point.offset_deg:+.1f} deg{point.note})")
    except (SimulationError, WaveformError, MeasureError) as error:
        print(f"sampler: failed: {error}", file=sys.stderr)
        return 1

    figures = {
        "offset_deg": abs(untrimmed.offset_deg),
        "signed_offset_deg": untrimmed.offset_deg,
        "centred_offset_deg": abs(centred),
        "centred_predicted_deg": abs(predicted.offset_deg),
        "centring_code": code,
        "low_edge_pct": low,
        "high_edge_pct": high,
        "centre_pct": centre,
        "width_pct": high - low,
        "trim_step_ps": abs(flop.step_ps),
        "trim_step_deg": step_deg,
        "trim_range_ps": flop.range_ps,
        "trim_range_deg": range_deg,
        "ring_lag_centre_ps": timing.lag_at(centre),
        "ring_lag_slope_ps_per_pct": slope,
        "flop_flip_mid_ps": flop.flip(mid),
        "band": setup.band,
        "vctrl_v": vctrl,
        "cpu_s": setup.cpu,
    }
    if not missing:
        figures["centred_drift_deg"] = max(abs(value) for value in drifts)
    say(f"figures from the {netlist_kind()} netlist")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Leave the drift out where a temperature could not be measured, so its row fails as not measured
    for reason in missing:
        say(f"no centred drift figure, because there is no offset at {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
