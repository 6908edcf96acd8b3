"""Substitute runs for the closed loop: fitted behavioural ring, and ten transistor cycles."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from alnyx import model, modelbench
from alnyx.measure import MeasureError, count_errors, crossings

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "alnyx.spice"
RING = ROOT / "circuits" / "behavioural" / "ring_fitted.spice"
CURVE_POINTS = 6
# Nets of the top level that the settling deck keeps as they are wired there
KEPT_NETS = ("rxp", "rxn", "vcm", "nbias", "vctrl", "sample", "sampleb", "win", "s1p", "s1n", "s2p", "s2n", "s3p", "s3n")


# Behavioural ring fitted at the corner

def curve_window(vctrl, centre, points=CURVE_POINTS):
    """First index of the points consecutive VCTRL points that hold centre furthest from both ends."""
    if len(vctrl) < points:
        raise MeasureError(f"the band curve has {len(vctrl)} points, ring_fitted takes {points}")
    starts = range(len(vctrl) - points + 1)
    if centre is None:
        return 0
    inside = [start for start in starts if vctrl[start] <= centre <= vctrl[start + points - 1]]
    if not inside:
        raise MeasureError(f"VCTRL {centre:.4f} V lies outside the band curve, {vctrl[0]:g} to {vctrl[-1]:g} V")
    return max(inside, key=lambda start: (min(centre - vctrl[start], vctrl[start + points - 1] - centre), -start))


def ring_settings(params, band, fin, levels, vin_pp=0.2, centre=None):
    """Instance parameters of ring_fitted from the model's fit and the lock run's levels at this corner.

    ring_fitted takes six points of the band curve, so a longer curve gives
    the six consecutive points around centre, the calibrated VCTRL.
    """
    first = curve_window(params.band_vctrl, centre)
    vctrl = params.band_vctrl[first:first + CURVE_POINTS]
    curve = params.band_hz[band][first:first + CURVE_POINTS]
    known = [(v, f) for v, f in zip(vctrl, curve) if f is not None]
    if len(known) < 2:
        raise MeasureError(f"band {band} runs at fewer than two VCTRL points")

    # Extend a curve whose ring stops at high VCTRL along its last slope, so pwl gets every point
    (v_a, f_a), (v_b, f_b) = known[-2], known[-1]
    slope = (f_b - f_a) / (v_b - v_a)
    points = [(v, f if f is not None else f_b + slope * (v - v_b)) for v, f in zip(vctrl, curve)]
    if any(f <= 0 for _, f in points):
        raise MeasureError(f"band {band} cannot be extended past {v_b} V")

    gain = params.receiver_gain(vin_pp)
    half = params.half_lock_hz(fin, vin_pp)
    settings = {
        "fin": fin,
        "half": half,
        "shift": 1.0 + 0.01 * params.at("inj_shift_pct", fin) * gain * gain,
        "offset": params.at("ring_offset_ps", fin),
        "slope": params.at("ring_slope_ps_per_pct", fin) - intrinsic_slope_ps_per_pct(half),
        "buffer": levels["buffer_delay_s"],
        "vbn": levels["vbn_v"],
    }
    for stage in (1, 2, 3):
        mean, terms = levels["ripple"][stage]
        settings[f"m{stage}"] = mean
        for harmonic, cosine, sine in terms:
            settings[f"c{stage}h{harmonic}"] = cosine
            settings[f"s{stage}h{harmonic}"] = sine
        for harmonic, cosine, sine in levels["shape"][stage][1]:
            settings[f"d{stage}c{harmonic}"] = cosine
            settings[f"d{stage}s{harmonic}"] = sine
    for index, (v, f) in enumerate(points):
        settings[f"v{index}"] = v
        settings[f"f{index}"] = f
    return settings, v_b


def intrinsic_slope_ps_per_pct(half_hz):
    """Slope of the blend's lag against detune at the lock centre when the blend is fixed to the ring phase.

    The injection phase turns by (fin / 4) / (100 half) radians for 1% of
    detune, and a radian of the input is 1 / (2 pi fin) seconds.
    """
    if half_hz <= 0:
        raise MeasureError("no intrinsic slope without a lock range")
    return -1e12 / (800.0 * math.pi * half_hz)


def settings_text(settings):
    return " ".join(f"{name}={value:.9g}" for name, value in settings.items())


# Top-level instances kept as transistors

def logical_lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def top_instances(top=TOP):
    """Instance lines of the top level by cell name."""
    found = {}
    for line in logical_lines(Path(top).read_text()):
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX":
            nets = [word for word in words[1:] if "=" not in word]
            found.setdefault(nets[-1].lower(), []).append(line.split("$")[0].strip())
    return found


def tracking_instance(top=TOP):
    """The ipd instance whose outputs drive the pump's UP and DN, as written in the top level."""
    found = top_instances(top)
    pumps = found.get("charge_pump", [])
    if len(pumps) != 1:
        raise MeasureError(f"{top}: expected one charge_pump instance, found {len(pumps)}")
    pump_nets = {net.lower() for net in pumps[0].split()[1:3]}
    for line in found.get("ipd", []):
        nets = [word.lower() for word in line.split()[1:] if "=" not in word]
        if pump_nets == {nets[-5], nets[-4]}:
            return line
    raise MeasureError(f"{top}: no ipd instance drives the pump's UP and DN")


def wire_loads(top=TOP):
    """The top level's wire capacitors on the nets that the settling deck keeps."""
    lines = []
    for line in logical_lines(Path(top).read_text()):
        words = line.split()
        if words and words[0].lower().startswith("cw_") and words[1].lower() in KEPT_NETS:
            lines.append(line)
    return lines


def settling_deck(corner, netlists, settings, fin, vin_pp, trim, trim_bits, vctrl, delay, stop, output, save,
                  steps_per_cycle=50, release=2e-9):
    """Behavioural ring and transistor receiver, tracking sampler, divider and pump, as wired in the top level."""
    period = 1.0 / fin
    step = period / steps_per_cycle
    includes = "\n".join(f".include {path}" for path in [corner.header, *netlists, RING])
    found = top_instances()
    kept = [found["cml_rx"][0], tracking_instance(), found["div8"][0], found["charge_pump"][0]]
    vdd = corner.vdd
    trims = "\n".join(f"Vtrim{bit} trim{bit} 0 {vdd * (trim >> bit & 1):g}" for bit in range(trim_bits))
    vectors = " ".join(save)
    return f"""* Alnyx settling run, behavioural ring at {corner.name}
{includes}
.option method=trap
* A pump packet is about 0.2 fC, far below the default charge tolerance.
.option chgtol=1e-16

* supply and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 20u

* Drive the forwarded clock as a sine through 50 ohm a leg, {vin_pp * 1e3:g} mVpp differential at the pads.
Vckp ckp_src 0 sin(0.9 {vin_pp / 2:g} {fin:.6e} {delay:.6e})
Vckn ckn_src 0 sin(0.9 {-vin_pp / 2:g} {fin:.6e} {delay:.6e})
Rckp ckp_src ckp 50
Rckn ckn_src ckn 50

* register outputs, the pump released 2 ns in as the sequencer does after the presets
Vhold hold 0 pwl(0 {vdd:g} {release:.4e} {vdd:g} {release + 0.1e-9:.4e} 0)
Vforce force 0 0
Vfdir fdir 0 0
Vpreset preset 0 0
Vicp0 icp0 0 {vdd:g}
Vicp1 icp1 0 0
{trims}

* ring and phase buffers fitted at the corner
Xring rxp rxn vctrl s1p s1n s2p s2n s3p s3n vbn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ vdd 0 ring_fitted
+ {settings_text(settings)}

* receiver, detector, divider and pump as in the top level
{chr(10).join(kept)}

* wire loads of the top level, the ring's gates on VCTRL, and the logic's input
{chr(10).join(wire_loads())}
Cring vctrl 0 200f
Cdiv div 0 5f

.ic v(vctrl)={vctrl:.6f} v(xring.drift)=0

.control
save {vectors}
tran {step:.6e} {stop:.6e} 0 {step:.6e}
wrdata {output} {vectors}
quit
.endc
.end
"""


# Ten transistor cycles

@dataclass
class Packets:
    """VCTRL steps of the pump's windows after release, and the PH count over them."""

    times: np.ndarray
    steps: np.ndarray
    bad_counts: int
    edges: int
    reasons: list


def window_starts(t, win, vdd, after):
    """Rising edges of the pump window after a time."""
    edges = crossings(t, win, vdd / 2, "rise", hysteresis=0.2 * vdd)
    return edges[edges > after]


def packet_steps(t, vctrl, starts, ring_period, lead=1e-9):
    """VCTRL change across each window, read one ring cycle before it opens and one after it closes.

    Both reads fall at the same phase of the ring cycle, so the ring's ripple on
    VCTRL cancels between them.
    """
    before = np.asarray(starts) - lead
    after = before + 2.0 * ring_period
    if before.size and (before[0] < t[0] or after[-1] > t[-1]):
        raise MeasureError("a window lies too near the end of the run to read its packet")
    return np.interp(after, t, vctrl) - np.interp(before, t, vctrl)


def one_window(t, vctrl, win, inputs, phase_edges, vdd, release, input_period, cycles=10, ratio=4):
    """Packet of the first pump window after release and the count of every PH output over cycles input cycles.

    The cycles are centred on the window, whose packet is read half a ring
    cycle before it opens and half a ring cycle after it closes.
    """
    ring_period = ratio * input_period
    margin = 0.5 * (cycles - ratio) * input_period
    if margin < 0.5 * ring_period:
        raise MeasureError(f"{cycles} input cycles cannot hold a window of {ratio} and its reads")
    starts = window_starts(t, win, vdd, release + margin)
    if starts.size == 0:
        raise MeasureError("no pump window after release")
    begin, end = starts[0] - margin, starts[0] + ring_period + margin
    if end > t[-1]:
        raise MeasureError("the run ends before the cycles around the first window after release")
    steps = packet_steps(t, vctrl, starts[:1], ring_period, lead=0.5 * ring_period)
    reasons, bad, counts = count_errors(inputs, phase_edges, begin, end, ratio, "over the cycles")
    edges = counts[0] if counts and counts[0] >= 2 else 0
    expected = int(np.floor((end - begin) / ring_period))
    if abs(edges - expected) > 1:
        reasons.append(f"PH0 has {edges} edges over the cycles where {expected} were expected")
        bad += 1
    held = inputs[(inputs >= begin) & (inputs <= end)]
    if held.size < cycles:
        reasons.append(f"only {held.size} input edges over the cycles")
        bad += 1
    return Packets(starts[:1], steps, bad, edges, reasons)


def detector_reading(view, params, trim, fin, detune_pct, start, stop):
    """Blend lag on the receiver over start..stop, the model's lag at that detune, and the latch's threshold, in ps."""
    blend, receiver = modelbench.blend_edges(view)
    lag_ps = 1e12 * modelbench.blend_lag(blend, receiver, start, stop)
    expected_ps = params.at("ring_offset_ps", fin) + params.at("ring_slope_ps_per_pct", fin) * detune_pct
    threshold_ps = params.flop_offset_ps + params.trim_step_ps * (trim - params.trim_mid())
    return lag_ps, expected_ps, threshold_ps


def expected_sign(detune, gain):
    """Sign of the VCTRL correction that brings a ring detune (positive fast) back, for a band gain in Hz/V."""
    if detune == 0 or gain == 0:
        raise MeasureError("no correction sign without a detune and a ring gain")
    return -int(np.sign(detune)) * int(np.sign(gain))


def packet_verdict(steps, sign, packet_v, share=0.5):
    """Reasons why the packets do not all correct in the given sign by at least share of a model packet."""
    steps = np.asarray(steps, dtype=float)
    if steps.size == 0:
        return ["no packets"]
    reasons = []
    wrong = int(np.count_nonzero(np.sign(steps) != sign))
    if wrong:
        reasons.append(f"{wrong} of {steps.size} packets move VCTRL the wrong way")
    small = int(np.count_nonzero(np.abs(steps) < share * packet_v))
    if small:
        reasons.append(f"{small} of {steps.size} packets are under {share:g} of the model's "
                       f"{packet_v * 1e6:.1f} uV")
    return reasons


def model_settling(calibration, detune, phase_deg, hold_s, run_s=4e-6, band_v=0.25e-3, seed=3):
    """Time at which the model's VCTRL and injection phase settle from the same start, by the run's criteria.

    VCTRL counts as settled once it stays within band_v of its mean over the
    last hold_s, or within its range there if wider. The phase counts from
    the model's own settling time. The sampler's noise is left out, because the
    transient run is noiseless and the noise makes the model's VCTRL wander.
    """
    plant = model.hand_over(calibration, detune, phase_deg, seed=seed)
    plant.sampler_noise_ps = 0.0
    cycles = int(run_s * plant.fin_hz / plant.params.m / 8)
    steps = model.track(plant, calibration, cycles)
    times = np.array([step.time_s for step in steps])
    vctrl = np.array([step.vctrl for step in steps])
    held = vctrl[times >= times[-1] - hold_s]
    low = min(held.min(), held.mean() - band_v)
    high = max(held.max(), held.mean() + band_v)
    outside = np.flatnonzero((vctrl < low) | (vctrl > high))
    vctrl_s = float(times[outside[-1]]) if outside.size else 0.0
    phase_s = model.settling_time(times, [step.phase_deg for step in steps], [step.slipped for step in steps],
                                  hold_s, locked=[step.locked for step in steps])
    if phase_s is None:
        return math.inf
    return max(vctrl_s, phase_s)
