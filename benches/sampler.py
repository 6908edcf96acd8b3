#!/usr/bin/env python3
# Injection phase detector bench

import argparse
import os
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import alnyx.lockedge  # noqa: E402
from alnyx.lockedge import (  # noqa: E402
    ACQUIRE,
    GAIN_GUESS,
    INPUT,
    RING,
    VCTRL_MID,
    Job,
    Plateau,
    Setup,
    band_search,
    centre_vctrl,
    detune_pct,
    edge_search,
    run_job,
    vctrl_for_detune,
)
from alnyx.measure import MeasureError  # noqa: E402
from alnyx.sampler import (  # noqa: E402
    adler_fit,
    decision,
    detector_nets,
    detector_save,
    flip_point,
    held_reads,
    walk_deg,
    ramp_aperture,
    settling_deck,
    settling_time,
    slope_at,
)
from alnyx.spice import Corner, SimulationError, write_spiceinit  # noqa: E402
from alnyx.waves import WaveformError, read_table  # noqa: E402

# Survey points in % at 1.6 GHz, scaled by 1.6 GHz over the input, since the lock range in % widens as the input slows
LOW_SURVEY = (1.2, 2.6, 4.0, 5.4, 6.8)
HIGH_SURVEY = (1.2, 2.6, 4.0)
PLATEAU = 6.4
HOLD = 3.4
SWEEP_CODES = (0, 64, 127, 128, 191, 192, 255)
CODE_PLATEAU = 4.0
CODE_HOLD = 3.2
# The ramp steps one code a ring cycle across this many codes either side of its centre
RAMP_HALF = 16
RAMP_TRIES = 2
RAMP_ACQUIRE = 3.0
# Decisions alternated over about 8 ps around the aperture at ss and -40 C, so a few may fall on the wrong side
RAMP_MISSES = 4
# Held codes around the ramp's code, two apart
HELD_STEPS = (-4, -2, 0, 2, 4)
HELD_TRIES = 3
# The aperture lay between -38 ps (ff at -40 C) and -4 ps (ss at 125 C), so the first ramp is centred between
APERTURE_GUESS = -22.0
DRIFT_FRACTIONS = (-0.7, -0.25, 0.2, 0.65)
# The free-running VCTRL rose 0.7 to 0.8 mV/K at tt, 1.1 mV/K at ss and 0.42 to 0.67 mV/K at ff, so a drift run looks from there
VCTRL_PER_KELVIN = {"tt": 0.75e-3, "ss": 1.1e-3, "ff": 0.55e-3}
VCTRL_PER_KELVIN_OTHER = 0.9e-3
DRIFT_SPACING = 0.025
SETTLE_STEPS = ((0.0, 127), (40e-9, 128), (120e-9, 0), (200e-9, 255))
SETTLE_STOP = 280e-9


def say(text):
    print(f"sampler: {text}", flush=True)


def netlist_kind():
    """Schematic unless signoff hands over an extracted netlist."""
    name = Path(os.environ.get("SIGNOFF_NETLIST", "")).name
    return "extracted" if "extract" in name or "rc" in name.split(".") else "schematic"


class Bench:
    def __init__(self, setup, curve, vctrl):
        self.setup = setup
        self.curve = curve
        self.vctrl = vctrl
        self.instance, self.enable = detector_nets(Path(setup.top).read_text())
        self.save = detector_save(self.instance, self.enable)

    def detune(self, vctrl):
        """Detune (%) of the input from four times the corner's free-running ring at vctrl."""
        return float(detune_pct(self.setup.fin, self.curve.frequency(vctrl)))

    def reads(self, setup, job, axis, hold):
        threshold = setup.corner.vdd / 2
        found = []
        for span, where in zip(job.spans, axis):
            if where is None:
                continue
            found.append((where, decision(job.table, span, hold, setup.fin, self.instance, self.enable, threshold)))
        return found


def show(reads, held=(), unit="%"):
    held = {where for where, _ in held}
    for where, r in reads:
        if r.locked:
            say(f"  {where:+.3f}{unit}: phase {r.phase_deg:+.1f} deg, blend {r.blend_ps:+.1f} ps, master {r.master_v:+.3f} V, "
                f"SAMPLE {r.sample:.2f}, hold {r.hold_first_deg:.0f} to {r.hold_last_deg:.0f} deg after the decision, "
                f"enable {r.early_deg:.0f} deg after the hold closes and {r.late_deg:.0f} before it opens"
                + ("" if r.kept else ", not the kept decision")
                + ("" if where in held else f", left out of the fit (phase walks {walk_deg(r):.0f} deg, or beyond a plateau "
                   "that slips or walks)"))
        else:
            say(f"  {where:+.3f}{unit}: slips")


def survey(bench):
    """Low and high surveys at the corner at mid code, each walking out from the free-running VCTRL until it slips."""
    setup = bench.setup
    record = []
    scale = 1.6e9 / setup.fin
    for side, points in ((-1, LOW_SURVEY), (+1, HIGH_SURVEY)):
        edge_search(setup, bench.curve, bench.vctrl, side, rounds=0, survey=[scale * p for p in points],
                    save=bench.save, samplers="track", record=record)
    found = []
    for job, detunes in record:
        found += bench.reads(setup, job, detunes, HOLD * setup.cycle)
    return sorted(found, key=lambda pair: pair[0])


def detector_flip(held, lag):
    """Flip (axis units) of the kept decisions on held plateaus, from the blend timing less the aperture."""
    return flip_point([w for w, _ in held], [r.blend_ps - lag for _, r in held])


def check_samples(reads, lag, say_miss):
    """Count plateaus where SAMPLE disagrees with the timing by more than 10 ps."""
    misses = 0
    for where, r in reads:
        error = r.blend_ps - lag
        if r.locked and abs(error) > 10 and (r.sample > 0.5) != (error > 0):
            misses += 1
            say_miss(f"  SAMPLE reads {r.sample:.2f} at {where:+.3f} where the blend crosses {error:+.1f} ps "
                     f"after the decision")
    return misses


def code_sweep(bench, vctrl, codes, name, setup=None):
    """Blend timing at vctrl for each code, held in turn after an acquisition at the first."""
    setup = setup or bench.setup
    cycle = setup.cycle
    plateaus = [Plateau(vctrl, ACQUIRE * cycle, trim=codes[0])]
    plateaus += [Plateau(vctrl, CODE_PLATEAU * cycle, trim=code) for code in codes]
    job = Job(name, plateaus, list(INPUT + RING) + bench.save, samplers="track")
    run_job(setup, job)
    found = bench.reads(setup, job, [None] + list(codes), CODE_HOLD * cycle)
    unlocked = [code for code, r in found if not r.locked]
    if unlocked:
        raise MeasureError(f"{name}: the ring leaves lock at code {unlocked[0]}")
    return found, float(np.mean(job.table["v(vbn)"][job.table["time"] >= job.spans[-1][0]]))


def ramp_plateaus(setup, vctrl, codes):
    """An acquisition at the first code, then one ring cycle at each code."""
    cycle = setup.cycle
    plateaus = [Plateau(vctrl, RAMP_ACQUIRE * cycle, trim=codes[0])]
    plateaus += [Plateau(vctrl, cycle, trim=code, ramp=50e-12) for code in codes]
    return plateaus


def ramp_reads(bench, setup, job, first, codes):
    """(code, blend timing, stage timing, SAMPLE high) of each kept decision on a ramp whose plateaus start at first.

    A decision belongs to the code held when it was made. Its blend timing
    still carries the last code step's switching glitch, so the ramp only
    places the held codes.
    """
    spans = job.spans[first:first + len(codes)]
    read = decision(job.table, (spans[0][0], spans[-1][1]), spans[-1][1] - spans[0][0], setup.fin, bench.instance,
                    bench.enable, setup.corner.vdd / 2)
    if not read.locked:
        raise MeasureError(f"{job.name}: the ring leaves lock on the code ramp")
    found = []
    for when, blend, stage, high in read.cycles:
        held = [code for code, (begin, end) in zip(codes, spans) if begin <= when < end]
        if held:
            found.append((held[0], blend, stage, high))
    if len(found) < len(codes) // 2:
        raise MeasureError(f"{job.name}: {len(found)} decisions read on a ramp of {len(codes)} codes")
    return found


def ramp_codes(setup, centre):
    top = 2 * setup.mid_code - 1
    low = int(np.clip(centre - RAMP_HALF, 0, top - 2 * RAMP_HALF))
    return list(range(low, low + 2 * RAMP_HALF + 1))


def aperture_from_ramp(name, found):
    """Aperture, centring code and its residual from a ramp's reads, or the direction to move the ramp."""
    try:
        lag, beside, wrong = ramp_aperture([b for _, b, _, _ in found], [h for _, _, _, h in found], RAMP_MISSES)
    except MeasureError as error:
        highs = [h for _, _, _, h in found]
        if all(highs) or not any(highs):
            # SAMPLE reads high while the blend crosses after the aperture, so move toward earlier blends
            return None, -1 if all(highs) else +1, str(error)
        raise
    code, blend, _, _ = min(found, key=lambda item: abs(item[1] - lag))
    say(f"{name}: the kept decision changes between blend timings of {beside[0]:+.2f} and {beside[1]:+.2f} ps "
        f"({wrong} decisions on the wrong side), so the aperture is {lag:+.2f} ps; code {code} crosses "
        f"{blend - lag:+.2f} ps from it")
    return (lag, code, blend - lag), 0, ""


def centre_ramp(bench, setup, vctrl, sweep):
    """The ramp's aperture, code and residual at vctrl, from ramps of one code a cycle placed from the sweep's timing."""
    codes = np.array([c for c, _ in sweep], dtype=float)
    timing = np.array([r.blend_ps for _, r in sweep])
    if timing[np.argmax(codes)] <= timing[np.argmin(codes)]:
        raise MeasureError("the blend timing does not rise from the lowest code of the sweep to the highest")
    order = np.argsort(timing)
    guess = float(np.interp(APERTURE_GUESS, timing[order], codes[order]))
    for number in range(RAMP_TRIES):
        codes_run = ramp_codes(setup, int(round(guess)))
        job = Job(f"ramp{number}", ramp_plateaus(setup, vctrl, codes_run), list(INPUT + RING) + bench.save,
                  samplers="track")
        run_job(setup, job)
        found = ramp_reads(bench, setup, job, 1, codes_run)
        result, direction, reason = aperture_from_ramp(f"ramp {codes_run[0]} to {codes_run[-1]}", found)
        if result:
            return result
        say(f"ramp {codes_run[0]} to {codes_run[-1]}: {reason}")
        guess += direction * 2 * RAMP_HALF
    raise MeasureError(f"no ramp of {RAMP_TRIES} crossed the aperture")


def held_aperture(bench, setup, vctrl, near, name):
    """Aperture, centring code and residual from codes held around the ramp's code.

    On the ramp each decision follows a trim that is still settling from
    the last step, and at ss the ramp's aperture lay 13 ps from the held
    codes' one, so codes two apart are held around the ramp's code. The
    aperture is the mean blend timing of the two neighbouring held codes
    whose SAMPLE differs, and the window moves once if every code reads alike.
    The held codes' reads come back too, for the trim step near the centring code.
    """
    top = 2 * setup.mid_code - 1
    held = {}
    for number in range(HELD_TRIES):
        codes = sorted({int(np.clip(near + step, 0, top)) for step in HELD_STEPS} - set(held))
        found, _ = code_sweep(bench, vctrl, codes, f"{name}{number}", setup)
        say(f"{name} {number}: " + ", ".join(f"{c}: blend {r.blend_ps:+.2f} ps, SAMPLE {r.sample:.2f}" for c, r in found))

        # Look across every set held so far, since the change can fall between two of them
        held.update(found)
        found = sorted(held.items())
        # A code that alternates reads as high, so it bounds the change from above
        for (a, first), (b, second) in zip(found, found[1:]):
            if (first.sample >= 0.5) != (second.sample >= 0.5):
                lag = 0.5 * (first.blend_ps + second.blend_ps)
                code, read = min(((a, first), (b, second)), key=lambda pair: abs(pair[1].blend_ps - lag))
                return lag, code, read.blend_ps - lag, found
        # SAMPLE reads high while the blend crosses after the aperture, so move toward lower codes
        near += (-1 if all(r.sample >= 0.5 for _, r in found) else 1) * (HELD_STEPS[-1] - HELD_STEPS[0] + 2)
    raise MeasureError(f"{name}: SAMPLE does not change across {HELD_TRIES} sets of held codes")


def drift(bench, corner, temp, code, fit, folder):
    """Offset of the flip with code from the lock centre at temp, in input degrees.

    The plateaus are placed from the free-running ring at temp, and a
    narrower set replaces them when they do not hold lock. Each run also
    ramps the code around code at the corner's centre detune until a ramp
    crosses the aperture, and codes held around that crossing give the
    aperture at temp. Without them there is no drift figure, because the
    aperture moves by up to 38 ps with temperature.
    """
    setup = bench.setup
    hot = Setup(corner, corner.netlist, folder, setup.fin, setup.vin_pp, band=setup.band, temp=temp)
    shift = VCTRL_PER_KELVIN.get(corner.name, VCTRL_PER_KELVIN_OTHER) * (temp - corner.temp)
    try:
        # Find the free-running VCTRL at temp, starting from the corner's VCTRL temperature slope
        vctrl_t, curve_t = centre_vctrl(hot, bench.vctrl + shift, spacing=DRIFT_SPACING)
        say(f"{temp:g} C: free-running VCTRL {vctrl_t:.4f} V, {(vctrl_t - bench.vctrl) * 1e3:+.0f} mV from the corner's")
        measured = False
        for attempt, fractions in enumerate((DRIFT_FRACTIONS, tuple(0.5 * f for f in DRIFT_FRACTIONS))):
            vctrls = [vctrl_for_detune(hot, curve_t, fit.centre + f * fit.half) for f in fractions]
            plateaus = [Plateau(vctrls[len(vctrls) // 2], ACQUIRE * setup.cycle, trim=code)]
            plateaus += [Plateau(v, PLATEAU * setup.cycle, trim=code) for v in vctrls]
            codes = ramp_codes(setup, code)
            if not measured:
                plateaus += ramp_plateaus(setup, vctrl_for_detune(hot, curve_t, fit.centre), codes)
            job = Job(f"drift{attempt}", plateaus, list(INPUT + RING) + bench.save, samplers="track")
            run_job(hot, job)
            detunes = [float(detune_pct(setup.fin, curve_t.frequency(v))) for v in vctrls]

            # A narrower set replaces the first, whose plateaus may have slipped from a failed acquisition
            found = bench.reads(hot, job, [None] + detunes + [None] * (len(plateaus) - len(vctrls) - 1),
                                HOLD * setup.cycle)
            if not measured:
                try:
                    result, _, reason = aperture_from_ramp(f"{temp:g} C ramp {codes[0]} to {codes[-1]}",
                                                           ramp_reads(bench, hot, job, len(vctrls) + 2, codes))
                except MeasureError as error:
                    result, reason = None, str(error)
                if result:
                    near = result[1]
                    measured = True
                else:
                    say(f"{temp:g} C: {reason}")
            if len(held_reads(found, origin=fit.centre)) >= 3:
                break
            say(f"{temp:g} C: {len(held_reads(found, origin=fit.centre))} plateaus hold lock, so another set follows")
        found.sort(key=lambda pair: pair[0])
        locked = held_reads(found, origin=fit.centre)
        say(f"{temp:g} C plateaus, as detunes from the free-running ring at that temperature:")
        show(found, locked)
        fit_t = adler_fit([w for w, _ in locked], [r.phase_deg for _, r in locked])

        # Hold codes around the ramp's code at this temperature's centre
        lag_t, _, _, _ = held_aperture(bench, hot, vctrl_for_detune(hot, curve_t, fit_t.centre),
                                    near if measured else code, f"held{temp:g}_")
    finally:
        setup.cpu += hot.cpu
        setup.runs += hot.runs
    flip = detector_flip(locked, lag_t)
    offset = fit_t.offset_deg(flip)
    say(f"{temp:g} C: Adler centre {fit_t.centre:+.3f}%, half width {fit_t.half:.3f}% (rms {fit_t.residual:.3f}%), "
        f"aperture {lag_t:+.2f} ps, code {code} flips at {flip:+.3f}%, {offset:+.1f} input degrees from the centre")
    return offset


def settling(setup, corner, vbn, folder):
    """Settling time (ns) of the detector's stage-2 tail after the worst of the code steps, and its CPU."""
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    text, currents = settling_deck(corner.header, corner.netlist, corner.vdd, setup.fin, vbn, SETTLE_STEPS,
                                   SETTLE_STOP, "settle.txt")
    (folder / "settle.sp").write_text(text)
    (folder / "settle.txt").unlink(missing_ok=True)
    with open(folder / "settle.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "settle.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    errors = [line for line in (folder / "settle.log").read_text(errors="replace").splitlines()
              if line.lower().startswith("error")]
    if os.waitstatus_to_exitcode(status) != 0 or errors:
        raise SimulationError(f"{folder / 'settle.sp'}: {errors[0] if errors else 'ngspice failed'}")
    table = read_table(folder / "settle.txt", required=currents)
    if table["time"][-1] < SETTLE_STOP * (1 - 1e-6):
        raise SimulationError(f"settle.sp stopped at {table['time'][-1] * 1e9:.1f} ns")
    stage2 = table[currents[1]]
    period = 4.0 / setup.fin
    times = []
    for (when, code), (end, _) in zip(SETTLE_STEPS[1:], list(SETTLE_STEPS[2:]) + [(SETTLE_STOP, None)]):
        inside = (table["time"] >= when) & (table["time"] <= end)
        full = float(np.mean(np.abs(table[currents[0]][inside] + stage2[inside])))
        lsb = full / 257
        taken, final = settling_time(table["time"][inside], stage2[inside], when, 0.5 * lsb, period)
        say(f"trim step to code {code}: stage 2 tail {abs(final) * 1e6:.2f} uA of {full * 1e6:.2f}, within half a unit "
            f"({0.5 * lsb * 1e9:.0f} nA) after {taken * 1e9:.1f} ns")
        times.append(taken)
    return max(times), cpu


def main():
    parser = argparse.ArgumentParser(description="Alnyx injection phase detector bench")
    parser.add_argument("--fin", type=float, default=float(os.environ.get("SIGNOFF_FIN", 1.6e9)))
    parser.add_argument("--vin", type=float, default=0.2, help="differential input, V peak to peak")
    parser.add_argument("--folder", default="build/sampler")
    parser.add_argument("--temperatures", default=os.environ.get("ALNYX_SAMPLER_TEMPERATURES", ""),
                        help="drift temperatures, C, comma-separated (default: the corner's other extremes)")
    args = parser.parse_args()

    # Run one simulation at a time, because signoff runs the two input frequencies side by side
    alnyx.lockedge.SLOTS = threading.BoundedSemaphore(1)

    figures = {}
    missing = []
    try:
        corner = Corner.from_environment()
        folder = Path(os.environ.get("SIGNOFF_DIR", args.folder))
        setup = Setup(corner, corner.netlist, folder, args.fin, args.vin)
        mid = setup.mid_code
        degrees_per_ps = 360.0 * args.fin * 1e-12
        say(f"corner {corner.name}, {args.fin / 1e9:g} GHz, {args.vin * 1e3:g} mVpp, {len(setup.pins)} trim bits")

        # Choose the band and the free-running VCTRL
        setup.band, hz = band_search(setup)
        vctrl, curve = centre_vctrl(setup, VCTRL_MID + (hz - args.fin / 4) / GAIN_GUESS)
        bench = Bench(setup, curve, vctrl)
        say(f"band {setup.band}, VCTRL {vctrl:.4f} V at the free-running target, "
            f"{-100 * curve.gain(vctrl) / (args.fin / 4) * 1e-3:.3f}% per mV; detector {bench.instance}, enable {bench.enable}")

        # Survey the lock range at mid code and fit Adler's curve
        reads = survey(bench)
        locked = held_reads(reads)
        say(f"surveys at code {mid}:")
        show(reads, locked)
        fit = adler_fit([w for w, _ in locked], [r.phase_deg for _, r in locked])
        held = {w for w, _ in locked}
        slipped = [w for w, _ in reads if w not in held]
        low_bracket = (max([w for w in slipped if w < fit.centre], default=np.nan), min(w for w, _ in locked))
        high_bracket = (max(w for w, _ in locked), min([w for w in slipped if w > fit.centre], default=np.nan))
        say(f"Adler fit over {len(locked)} plateaus: centre {fit.centre:+.3f}%, half width {fit.half:.3f}% "
            f"(edges {fit.centre - fit.half:+.3f}% and {fit.centre + fit.half:+.3f}%), rms {fit.residual:.3f}%; the surveys "
            f"put the low edge between {low_bracket[0]:+.2f}% and {low_bracket[1]:+.2f}% and the high edge between "
            f"{high_bracket[0]:+.2f}% and {high_bracket[1]:+.2f}%")

        # Sweep the trim at the centre, then ramp it one code a cycle across the flip
        centre_v = vctrl_for_detune(setup, curve, fit.centre)
        sweep, vbn = code_sweep(bench, centre_v, SWEEP_CODES, "codes")
        say("at the centre against code: " + ", ".join(
            f"{c}: blend {r.blend_ps:+.1f} ps, stage 1 to blend {r.stage_ps:.1f} ps, SAMPLE {r.sample:.2f}" for c, r in sweep))
        timing = dict(sweep)
        _, near, _ = centre_ramp(bench, setup, centre_v, sweep)
        lag, code, residual, near_codes = held_aperture(bench, setup, centre_v, near, "held")
        say(f"the kept decision changes where the blend crosses {lag:+.2f} ps from the clocking edge (the detector's "
            f"aperture), and centring finds code {code}")

        # Untrimmed flip and gain from the survey's blend timing against the aperture
        gain = slope_at([w for w, _ in locked], [r.blend_ps for _, r in locked], fit.centre)
        misses = check_samples(reads, lag, say)
        say(f"gain {gain:.1f} ps per % at the centre; {misses} plateaus where SAMPLE disagrees with the timing")
        try:
            flip = detector_flip(locked, lag)
            offset = fit.offset_deg(flip)
            say(f"code {mid} flips at {flip:+.3f}%, {offset:+.1f} input degrees from the centre")
            figures.update({"offset_deg": abs(offset), "signed_offset_deg": offset})
        except MeasureError as error:
            # Leave the untrimmed figure out and go on, since the trim and the drift do not depend on it
            missing.append(f"code {mid}: {error}")
            say(f"no untrimmed offset: {error}")
        early = min(r.early_deg for _, r in locked)
        late = min(r.late_deg for _, r in locked)
        hold_first = min(r.hold_first_deg for _, r in locked)
        hold_last = max(r.hold_last_deg for _, r in locked)
        kept = all(r.kept for _, r in locked)
        say(f"the hold latch closes {hold_first:.0f} to {hold_last:.0f} input degrees after the kept decision, and the "
            f"enable rises {early:.0f} degrees or more after it closes and {late:.0f} or more before it opens, across "
            f"the lock range" + ("" if kept else ", and on some plateaus it reads another decision"))
        figures.update({"gain_ps_per_pct": abs(gain),
                        "centre_pct": fit.centre, "half_width_pct": fit.half, "adler_rms_pct": fit.residual,
                        "aperture_ps": lag, "sample_misses": misses, "enable_early_deg": early,
                        "enable_late_deg": late, "hold_first_deg": hold_first,
                        "hold_last_deg": hold_last, "band": setup.band, "vctrl_v": vctrl})

        # Trim step and range, and the centred offset from the centring code's residual
        pairs = [(a, b) for a in timing for b in timing if b == a + 1]
        steps = [abs(timing[b].stage_ps - timing[a].stage_ps) for a, b in pairs]
        # Take the codes held around the centring code as well, where the blend pairs hand over and the
        # trim is steepest; codes held apart give their mean step, the least that their largest can be
        near_steps = [abs(second.stage_ps - first.stage_ps) / (b - a)
                      for (a, first), (b, second) in zip(near_codes, near_codes[1:])]
        say("trim step near the centring code: " + ", ".join(
            f"{a}-{b} {step:.2f} ps a code" for ((a, _), (b, _)), step in zip(zip(near_codes, near_codes[1:]), near_steps)))
        steps += near_steps
        pairs += [(a, b) for (a, _), (b, _) in zip(near_codes, near_codes[1:])]
        step_ps = max(steps)
        step_deg = step_ps * degrees_per_ps
        range_deg = abs(timing[2 * mid - 1].stage_ps - timing[0].stage_ps) * degrees_per_ps
        say(f"trim step {step_ps:.2f} ps ({step_deg:.2f} input degrees) at most over the held codes "
            + ", ".join(f"{a}-{b}" for a, b in pairs) + f", {range_deg / (2 * mid - 1):.2f} degrees on average; "
            f"range {range_deg:.0f} input degrees")
        centred = fit.offset_deg(fit.centre - residual / gain)
        say(f"centring finds code {code}, which flips {centred:+.2f} input degrees from the centre")
        middle = 0.5 * (np.mean(low_bracket) + np.mean(high_bracket))
        if np.isfinite(middle):
            to_middle = centred - fit.offset_deg(middle)
            say(f"the middle of the surveys' edge brackets lies at {middle:+.3f}%, {fit.offset_deg(middle):+.1f} input "
                f"degrees from the Adler centre, so code {code} flips {to_middle:+.1f} degrees from that middle")
            figures.update({"bracket_centre_pct": middle, "centred_offset_to_brackets_deg": to_middle})
        figures.update({"trim_step_deg": step_deg, "trim_step_ps": step_ps, "trim_range_deg": range_deg,
                        "centring_code": code, "centred_offset_deg": abs(centred), "signed_centred_offset_deg": centred})

        # Trim settling on the detector alone, at the ring's tail bias
        taken, cpu = settling(setup, corner, vbn, folder / "settle")
        setup.cpu += cpu
        say(f"trim settling {taken * 1e9:.1f} ns at most (VBN {vbn:.3f} V), {cpu:.1f} s CPU")
        figures["trim_settling_ns"] = taken * 1e9

        # Offset with the centring code at the other temperatures
        temperatures = [float(x) for x in args.temperatures.split(",") if x] or (
            [-40.0, 125.0] if corner.name == "tt" else [-40.0] if corner.temp > 27 else [125.0])
        drifts = [abs(centred)]
        for temp in temperatures:
            if abs(temp - corner.temp) < 1.0:
                drifts.append(abs(centred))
                continue
            try:
                drifts.append(abs(drift(bench, corner, temp, code, fit, folder / f"t{temp:g}")))
            except (SimulationError, WaveformError, MeasureError) as error:
                missing.append(f"{temp:g} C: {error}")
                say(f"no offset at {temp:g} C: {error}")
        if len(drifts) == len(temperatures) + 1:
            figures["centred_drift_deg"] = max(drifts)
        figures["cpu_s"] = setup.cpu
    except (SimulationError, WaveformError, MeasureError) as error:
        print(f"sampler: failed: {error}", file=sys.stderr)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 1

    say(f"figures from the {netlist_kind()} netlist, {setup.runs} runs, {setup.cpu:.0f} s CPU")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for reason in missing:
        say(f"a figure is missing, because there is no offset at {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
