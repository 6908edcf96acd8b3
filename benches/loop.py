#!/usr/bin/env python3
# Closed-loop bench

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alnyx.measure import (  # noqa: E402
    MeasureError,
    average_power,
    circular_mean_degrees,
    crossings,
    edge_phase_degrees,
    frequency,
    last_excursion,
    lock_decision,
    wrap_degrees,
)
from alnyx import model, modelbench, substitute  # noqa: E402
from alnyx.model import ModelError  # noqa: E402
from alnyx.spice import Corner, SimulationError, run_deck  # noqa: E402
from alnyx.waves import WaveformError, read_table  # noqa: E402

PHASES = [f"ph{number}" for number in range(8)]

RING = ["x1.s1p", "x1.s1n"]
DETECTOR_NODES = ["s1p", "s1n", "s2p", "s2n", "rxp", "rxn"]
HOLD_WINDOW = 300e-9
SETTLING_SPAN = (600e-9, 2.0e-6)
STEPS_PER_CYCLE = 50
TOP = ROOT / "circuits" / "alnyx.spice"


def say(text):
    print(f"loop: {text}", flush=True)


def logic_sources(vdd, band, inj_en, hold, trim, icp=1, release=2e-9):
    """DC levels standing for the register outputs that the logic holds."""
    bits = {
        "inj_en": inj_en,
        "hold": 1 if hold == "release" else hold,
        "band0": band & 1,
        "band1": band >> 1 & 1,
        "band2": band >> 2 & 1,
        "force": 0,
        "fdir": 0,
        "icp0": icp & 1,
        "icp1": icp >> 1 & 1,
        "preset": 0,
        **{f"trim{bit}": trim >> bit & 1 for bit in range(trim_bits())},
    }
    lines = [f"V{name} {name} 0 {vdd * value:g}" for name, value in bits.items()]

    # Release the pump after the presets, as the sequencer does, so .ic holds VCTRL at the start
    if hold == "release":
        lines[1] = f"Vhold hold 0 pwl(0 {vdd:g} {release:.4e} {vdd:g} {release + 0.1e-9:.4e} 0)"
    return "\n".join(lines)


def trim_bits():
    """Width of the tracking sampler's trim, from the top level's TRIM ports."""
    return sum(1 for port in modelbench.subckt_ports(TOP, "alnyx") if port.startswith("TRIM"))


def mid_trim():
    return 1 << (trim_bits() - 1)


def deck(corner, netlists, fin, vin_pp, band, vctrl, inj_en, hold, stop, delay, output, save, trim=None,
         release=2e-9):
    """The whole loop with its stimulus, loads and presets."""
    period = 1.0 / fin
    includes = "\n".join(f".include {path}" for path in [corner.header, *netlists, TOP])
    step = period / STEPS_PER_CYCLE
    vectors = " ".join(save)
    return f"""* Alnyx closed loop at {corner.name}
{includes}
.option method=trap
* A pump packet is about 0.2 fC, far below the default charge tolerance.
.option chgtol=1e-16

* supply and bias
Vdd vdd 0 {corner.vdd}
Ibias vdd ibias 20u

* Drive the forwarded clock as a sine through 50 ohm a leg, {vin_pp * 1e3:g} mVpp differential at the pads.
* A sine starts at its mean, so the coupling capacitors start balanced.
Vckp ckp_src 0 sin(0.9 {vin_pp / 2:g} {fin:.6e} {delay:.6e})
Vckn ckn_src 0 sin(0.9 {-vin_pp / 2:g} {fin:.6e} {delay:.6e})
Rckp ckp_src ckp 50
Rckn ckn_src ckn 50

* register outputs
{logic_sources(corner.vdd, band, inj_en, hold, trim=mid_trim() if trim is None else trim, release=release)}

X1 ckp ckn ibias inj_en band0 band1 band2 hold force fdir preset icp0 icp1
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sample present_a present_b quarter div vdd 0 alnyx

* deserializer clock pins and logic inputs
{chr(10).join(f"Cload{number} ph{number} 0 150f" for number in range(8))}
Cdiv div 0 5f
Csample sample 0 5f
Cpresent_a present_a 0 5f
Cpresent_b present_b 0 5f
Cquarter quarter 0 5f

* preset VCTRL and kick the ring
.ic v(x1.vctrl)={vctrl:.6f} v(x1.s1p)={corner.vdd:g} v(x1.s1n)={vctrl:.6f}

.control
save {vectors}
tran {step:.6e} {stop:.6e} 0 {step:.6e}
wrdata {output} {vectors}
quit
.endc
.end
"""


class Loop:
    def __init__(self, corner, netlists, folder, fin, vin_pp):
        self.corner = corner
        self.netlists = netlists
        self.folder = Path(folder)
        self.fin = fin
        self.vin_pp = vin_pp
        self.trim = None
        self.cpu = 0.0

    def simulate(self, name, save, **settings):
        output = f"{name}.txt"
        settings.setdefault("vin_pp", self.vin_pp)
        settings.setdefault("trim", self.trim)
        text = deck(self.corner, self.netlists, self.fin, output=output, save=save, **settings)
        self.cpu += run_deck(text, self.folder, name, outputs=[output])
        return read_table(self.folder / output, required=save)

    def locked_phase(self, band, vctrl, stop=80e-9):
        """Injection phase that the ring settles to at the centre, with the pump held."""
        save = ["v(ckp)", "v(ckn)", *(f"v({node})" for node in RING)]
        table = self.simulate(
            "prerun", save, band=band, vctrl=vctrl, inj_en=1, hold=1, stop=stop, delay=0.0
        )
        inputs, ring = self.edges(table)
        times, phases = edge_phase_degrees(inputs, ring)
        final = circular_mean_degrees(phases[times > stop - 30e-9])
        return ring[0], final

    def edges(self, table):
        t = table["time"]
        inputs = crossings(t, table["v(ckp)"] - table["v(ckn)"], 0.0, hysteresis=0.02)
        ring = crossings(t, table["v(x1.s1p)"] - table["v(x1.s1n)"], 0.0, hysteresis=0.05)
        return inputs, ring


def settled_lock(t, inputs, ring, phase_edges, vctrl, sample, vdd, stop):
    """Lock over the hold window at the end of a run, and the time at which VCTRL settled.

    VCTRL counts as settled once it stays within a quarter of the 2 mV dither
    band of its mean over the hold window, or within its range there if wider.
    """
    sampler_edges = np.sort(np.concatenate([crossings(t, sample, vdd / 2, "rise", hysteresis=0.2),
                                            crossings(t, sample, vdd / 2, "fall", hysteresis=0.2)]))
    result = lock_decision(inputs, ring, phase_edges, t, vctrl, sampler_edges, stop, hold=HOLD_WINDOW)
    held = vctrl[t >= stop - HOLD_WINDOW]
    low = min(held.min(), held.mean() - 0.25e-3)
    high = max(held.max(), held.mean() + 0.25e-3)
    return result, last_excursion(t, vctrl, low, high)


def run_loop(loop, stop, error_deg, detune, preset):
    say(f"corner {loop.corner.name}, {loop.fin / 1e9:g} GHz, {loop.vin_pp * 1e3:g} mVpp")
    band, vcentre, gain = preset
    vstart = vcentre + detune * loop.fin / 4 / gain
    side = "fast" if detune > 0 else "slow"
    trim = "mid code" if loop.trim is None else f"trim {loop.trim}"
    say(f"preset band {band}, {trim}, centre {vcentre:.4f} V, start {vstart:.4f} V ({abs(detune) * 100:g}% {side})")

    # Delay the input so that the ring starts error_deg from its locked phase
    first_edge, locked = loop.locked_phase(band, vcentre)
    period = 1.0 / loop.fin
    start_phase = (first_edge / period * 360.0) % 360.0
    delay = ((start_phase - (locked + error_deg)) / 360.0 % 1.0) * period
    say(f"locked phase {locked:.1f} deg, input delayed {delay * 1e12:.1f} ps for a {error_deg:g} deg error")

    save = ["v(ckp)", "v(ckn)", *(f"v({node})" for node in RING), *(f"v({name})" for name in PHASES)]
    save += ["v(x1.vctrl)", "v(sample)", "v(present_a)", "v(present_b)", "i(vdd)"]
    cpu_before = loop.cpu
    say(f"closed loop for {stop * 1e9:g} ns")
    table = loop.simulate("loop", save, band=band, vctrl=vstart, inj_en=1, hold="release", stop=stop, delay=delay)
    run_cpu = loop.cpu - cpu_before

    t = table["time"]
    vdd = loop.corner.vdd
    inputs, ring = loop.edges(table)
    phase_edges = [crossings(t, table[f"v({name})"], vdd / 2, hysteresis=0.2) for name in PHASES]
    vctrl = table["v(x1.vctrl)"]
    result, vctrl_settling = settled_lock(t, inputs, ring, phase_edges, vctrl, table["v(sample)"], vdd, stop)
    times, phases = edge_phase_degrees(inputs, ring)
    start_error = float(abs(wrap_degrees(phases[0] - locked)))
    ring_hold = ring[ring > stop - HOLD_WINDOW]
    power = average_power(t, table["i(vdd)"], vdd, start=stop - HOLD_WINDOW)
    present = presence_share(table, vdd, stop - HOLD_WINDOW, stop)
    say(f"presence samplers disagree {100 * present:.1f}% of the hold window")

    # Check that the presence samplers agree with no forwarded clock
    quiet = loop.simulate(
        "noclock", ["v(present_a)", "v(present_b)", "v(ph4)"],
        band=band, vctrl=vstart, inj_en=1, hold=1, stop=100e-9, delay=0.0, vin_pp=0.0,
    )
    absent = presence_share(quiet, vdd, 60e-9, 100e-9)
    say(f"with no clock they disagree {100 * absent:.1f}% of the last 40 ns")

    for reason in result.reasons:
        say(f"not locked: {reason}")
    figures = {
        "locked": int(result.locked),
        "settling_ns": max(result.settling_s, vctrl_settling) * 1e9,
        "phase_settling_ns": result.settling_s * 1e9,
        "vctrl_settling_ns": vctrl_settling * 1e9,
        "cpu_s": run_cpu,
        "start_error_deg": start_error,
        "phase_mean_deg": result.phase_mean_deg,
        "phase_spread_deg": result.phase_spread_deg,
        "vctrl_pp_mv": result.vctrl_pp_v * 1e3,
        "sampler_toggles": result.sampler_toggles,
        "ring_mhz": frequency(ring_hold) / 1e6,
        "band": band,
        "vctrl_centre_v": vcentre,
        "gain_mhz_per_v": gain / 1e6,
        "power_mw": power * 1e3,
        "presence_held": int(present > 0.99),
        "presence_absent": int(absent < 0.01),
    }
    return figures


class Settling:
    """The settling run of the substitute: behavioural ring, the rest of the tracking loop as transistors."""

    def __init__(self, corner, netlists, folder, fin, vin_pp, params, calibration, levels):
        self.corner = corner
        self.netlists = netlists
        self.folder = Path(folder)
        self.fin = fin
        self.vin_pp = vin_pp
        self.band = calibration.band
        self.trim = calibration.trim
        self.trim_bits = params.trim_bits
        self.params = params
        self.settings, self.curve_end = substitute.ring_settings(params, calibration.band, fin, levels, vin_pp,
                                                                 centre=calibration.vctrl_centre)

    def simulate(self, name, save, vctrl, stop, delay, release=2e-9):
        output = f"{name}.txt"
        text = substitute.settling_deck(self.corner, self.netlists, self.settings, self.fin, self.vin_pp, self.trim,
                                        self.trim_bits, vctrl, delay, stop, output, save, release=release)
        cpu = run_deck(text, self.folder, name, outputs=[output])
        return read_table(self.folder / output, required=save), cpu

    def edges(self, table):
        t = table["time"]
        inputs = crossings(t, table["v(ckp)"] - table["v(ckn)"], 0.0, hysteresis=0.02)
        ring = crossings(t, table["v(ph0)"], self.corner.vdd / 2, hysteresis=0.2)
        return inputs, ring


def settling_length(calibration, error_deg, detune):
    """Length of the settling run: half as long again as the model takes to settle, plus the hold window."""
    predicted = substitute.model_settling(calibration, detune, error_deg, HOLD_WINDOW)
    low, high = SETTLING_SPAN
    stop = min(max(1.5 * predicted + HOLD_WINDOW, low), high)
    say(f"settling run: the model settles from the same start in {predicted * 1e9:.0f} ns, so the run lasts "
        f"{stop * 1e9:.0f} ns (1.5 times that plus the hold window, within {low * 1e9:g} to {high * 1e9:g} ns)")
    return stop


def run_settling(settling, vcentre, gain, stop, error_deg, detune):
    """Settling run from the calibrated band and trim, detune off the centre and error_deg off in phase."""
    fin = settling.fin
    vstart = vcentre + detune * fin / 4 / gain
    side = "fast" if detune > 0 else "slow"
    settings = settling.settings
    say(f"settling run: behavioural ring fitted at {settling.corner.name}: lock range "
        f"{200 * settings['half'] / (fin / 4):.2f}%, injection shift {100 * (settings['shift'] - 1):+.3f}%, "
        f"blend lag {settings['offset']:+.2f} ps at the centre and {settings['slope']:+.2f} ps/% beyond the "
        f"injection phase's own, PH0 buffer {1e12 * settings['buffer']:.0f} ps, VBN {settings['vbn']:.3f} V")
    say(f"settling run: band {settling.band}, trim {settling.trim}, centre {vcentre:.4f} V, start {vstart:.4f} V "
        f"({abs(detune) * 100:g}% {side}), {error_deg:g} deg off")

    # Find the locked phase at the centre with the pump held, then delay the input for the phase error
    prerun = 40e-9
    save = ["v(ckp)", "v(ckn)", "v(ph0)"]
    table, pre_cpu = settling.simulate("settling_prerun", save, vcentre, prerun, 0.0, release=2 * prerun)
    inputs, ring = settling.edges(table)
    times, phases = edge_phase_degrees(inputs, ring)
    locked = circular_mean_degrees(phases[times > prerun - 15e-9])
    period = 1.0 / fin
    start_phase = (ring[0] / period * 360.0) % 360.0
    delay = ((start_phase - (locked + error_deg)) / 360.0 % 1.0) * period
    say(f"settling run: locked phase {locked:.1f} deg, input delayed {delay * 1e12:.1f} ps "
        f"({pre_cpu:.1f} s CPU for a {prerun * 1e9:g} ns held run)")

    save = ["v(ckp)", "v(ckn)", *(f"v({name})" for name in PHASES), "v(vctrl)", "v(sample)"]
    save += [f"v({node})" for node in DETECTOR_NODES]
    say(f"settling run: {stop * 1e9:g} ns")
    table, cpu = settling.simulate("settling", save, vstart, stop, delay)
    t = table["time"]
    vdd = settling.corner.vdd
    inputs, ring = settling.edges(table)
    phase_edges = [crossings(t, table[f"v({name})"], vdd / 2, hysteresis=0.2) for name in PHASES]
    vctrl = table["v(vctrl)"]
    if vctrl.max() > settling.curve_end or vctrl.min() < settling.settings["v0"]:
        raise MeasureError(f"VCTRL spanned {vctrl.min():.4f} to {vctrl.max():.4f} V, beyond the fitted band curve")
    result, vctrl_settling = settled_lock(t, inputs, ring, phase_edges, vctrl, table["v(sample)"], vdd, stop)
    settling_s = max(result.settling_s, vctrl_settling)
    reasons = list(result.reasons)
    if settling_s > stop - HOLD_WINDOW:
        reasons.append(f"settled at {settling_s * 1e9:.0f} ns, inside the hold window")
    times, phases = edge_phase_degrees(inputs, ring)
    start_error = float(abs(wrap_degrees(phases[0] - locked)))
    say(f"settling run: the first PH0 edge after an input edge, at {times[0] * 1e9:.2f} ns, lies "
        f"{start_error:.1f} deg from the locked phase")
    mean_vctrl = float(vctrl[t >= stop - HOLD_WINDOW].mean())
    detune_pct = 100 * gain * (mean_vctrl - vcentre) / (fin / 4)
    run = "settling run (behavioural ring, transistor receiver, detector, divider and pump)"
    lag_ps, expected_ps, threshold_ps = substitute.detector_reading(table, settling.params, settling.trim, fin, detune_pct,
                                                         stop - HOLD_WINDOW, stop)
    say(f"{run}: blend lag on the receiver {lag_ps:+.2f} ps over the hold window, where the model puts it at "
        f"{expected_ps:+.2f} ps for the settled detune, against the latch's threshold of {threshold_ps:+.2f} ps")
    for reason in reasons:
        say(f"{run}: not locked: {reason}")
    say(f"{run}: {'locked' if not reasons else 'not locked'}; phase settled at {result.settling_s * 1e9:.0f} ns, "
        f"VCTRL at {vctrl_settling * 1e9:.0f} ns, phase spread {result.phase_spread_deg:.2f} deg, "
        f"VCTRL {1e3 * result.vctrl_pp_v:.2f} mV pp, {result.sampler_toggles} sampler toggles over the last "
        f"{HOLD_WINDOW * 1e9:g} ns, settled {detune_pct:+.3f}% from the centre; {cpu:.1f} s CPU")
    return {
        "settling_locked": int(not reasons),
        "settling_ns": settling_s * 1e9,
        "phase_settling_ns": result.settling_s * 1e9,
        "vctrl_settling_ns": vctrl_settling * 1e9,
        "start_error_deg": start_error,
        "phase_spread_deg": result.phase_spread_deg,
        "vctrl_pp_mv": result.vctrl_pp_v * 1e3,
        "sampler_toggles": result.sampler_toggles,
        "settled_detune_pct": detune_pct,
        "settling_cpu_s": cpu + pre_cpu,
        "settling_lag_ps": lag_ps,
    }


def injection_settle(params, fin, vin_pp, floor=30e-9, count=3):
    """Held settle before a ten-cycle run: count injection time constants, and never under floor.

    The floor is kept because the sampler's input lag on the whole deck took
    about 30 ns to settle after the kick at ss, longer than three time constants there.
    """
    corner_hz = params.m * params.half_lock_hz(fin, vin_pp)
    tau = 1.0 / (2.0 * np.pi * corner_hz)
    return max(count * tau, floor), tau


def run_ten_cycles(loop, params, band, vcentre, gain, detune, settle, cycles=10):
    """Ten input cycles on the whole deck around one pump window, after a held settle detune off the centre."""
    fin = loop.fin
    input_period = 1.0 / fin
    ring_period = 4.0 * input_period
    divided = 8 * ring_period
    vstart = vcentre + detune * fin / 4 / gain
    side = "fast" if detune > 0 else "slow"
    sign = substitute.expected_sign(detune, gain)
    name = f"ten_{side}"
    run = f"ten-cycle run {abs(detune) * 100:g}% {side} (whole transistor deck)"
    say(f"{run}: start {vstart:.4f} V, pump held for {settle * 1e9:.1f} ns, then released; the ring gain "
        f"{gain / 1e6:.0f} MHz/V asks VCTRL to move {'up' if sign > 0 else 'down'}")

    # Run until the cycles around the first window after release, wherever the divider puts it
    stop = settle + divided + cycles * input_period + 0.5e-9
    save = ["v(ckp)", "v(ckn)", *(f"v({node})" for node in PHASES), "v(x1.vctrl)", "v(x1.win)", "v(sample)"]
    save += [f"v(x1.{node})" for node in DETECTOR_NODES]
    cpu_before = loop.cpu
    table = loop.simulate(name, save, band=band, vctrl=vstart, inj_en=1, hold="release", stop=stop, delay=0.0,
                          release=settle)
    cpu = loop.cpu - cpu_before
    t = table["time"]
    vdd = loop.corner.vdd
    inputs = crossings(t, table["v(ckp)"] - table["v(ckn)"], 0.0, hysteresis=0.02)
    phase_edges = [crossings(t, table[f"v({node})"], vdd / 2, hysteresis=0.2) for node in PHASES]
    found = substitute.one_window(t, table["v(x1.vctrl)"], table["v(x1.win)"], inputs, phase_edges, vdd,
                                  settle + 0.2e-9, input_period, cycles)
    packet_v = params.packet_v(1, sign > 0, fin / 4)
    reasons = found.reasons + substitute.packet_verdict(found.steps, sign, packet_v)
    view = {"time": t, **{f"v({node})": table[f"v(x1.{node})"] for node in DETECTOR_NODES}}
    lag_ps, expected_ps, threshold_ps = substitute.detector_reading(view, params, loop.trim, fin, 100 * detune,
                                                         settle / 2, settle)
    say(f"{run}: blend lag on the receiver {lag_ps:+.2f} ps over the second half of the held settle, where the "
        f"model puts it at {expected_ps:+.2f} ps, against the latch's threshold of {threshold_ps:+.2f} ps at trim "
        f"{loop.trim}")
    for reason in reasons:
        say(f"{run}: {reason}")
    say(f"{run}: window at {found.times[0] * 1e9:.2f} ns, packet {1e6 * found.steps[0]:+.1f} uV against the "
        f"model's {1e6 * sign * packet_v:+.1f} uV; PH0 {found.edges} edges, {found.bad_counts} wrong counts "
        f"over {cycles} input cycles; {cpu:.1f} s CPU for {stop * 1e9:.1f} ns")
    good = not reasons
    say(f"{run}: {'right count and sign' if good else 'fails'}")
    return {
        f"ten_{side}_ok": int(good),
        f"ten_{side}_packet_uv": float(found.steps[0]) * 1e6,
        f"ten_{side}_bad_counts": found.bad_counts,
        f"ten_{side}_cpu_s": cpu,
        f"ten_{side}_lag_ps": lag_ps,
        f"ten_{side}_model_lag_ps": expected_ps,
    }



def run_substitute(corner, netlists, folder, fin, vin_pp, params, calibration, levels, stop, error_deg, detune):
    """The settling run and the two ten-cycle runs that stand in for the whole-transistor loop."""
    band, vcentre, gain = calibrated_preset(params, calibration)
    say("the substitute runs stand in for the whole-transistor loop: a settling run with the fitted behavioural "
        "ring, then ten input cycles around one pump window on the whole deck either side of the centre")
    say(f"lock: over the last {HOLD_WINDOW * 1e9:g} ns every PH output has one edge per four input cycles, the "
        "injection phase stays within 10 deg of its mean, VCTRL within 2 mV pp and the sampler toggles; "
        "the phase and VCTRL (within 0.25 mV of that mean) must settle before that window")
    settling = Settling(corner, netlists, folder, fin, vin_pp, params, calibration, levels)
    if stop is None:
        stop = settling_length(calibration, error_deg, detune)
    figures = run_settling(settling, vcentre, gain, stop, error_deg, detune)

    loop = Loop(corner, netlists, folder, fin, vin_pp)
    loop.trim = calibration.trim
    settle, tau = injection_settle(params, fin, vin_pp)
    say(f"ten-cycle runs: injection time constant {tau * 1e9:.2f} ns, held settle {settle * 1e9:.1f} ns")
    for side in (-abs(detune), abs(detune)):
        figures.update(run_ten_cycles(loop, params, band, vcentre, gain, side, settle))
    figures["locked"] = int(figures["settling_locked"] and figures["ten_slow_ok"] and figures["ten_fast_ok"])
    figures["band"] = band
    figures["trim"] = calibration.trim
    figures["vctrl_centre_v"] = vcentre
    figures["gain_mhz_per_v"] = gain / 1e6
    return figures


def run_agreement(corner, folder, fin, step_deg=45.0):
    """Model against transistors on a 45 degree input phase step, with the model fitted at this corner."""
    say(f"phase-step comparison at {corner.name}, {fin / 1e9:g} GHz: fitting the model to block runs")
    params, locks, fit_cpu = modelbench.fit_corner(corner, folder, fins=(fin,))
    calibration = modelbench.centred_calibration(params, fin)
    band, vctrl = calibration.band, calibration.vctrl_centre
    times, phases, step_cpu = modelbench.phase_step_run(corner, folder, fin, band, vctrl, step_deg)
    agreement = modelbench.phase_step_agreement(calibration, times, phases, step_deg)
    say(f"a {step_deg:g} degree step in band {band} at the model's calibrated centre, {vctrl:.4f} V, differs "
        f"between transistors and model by {agreement:.1f}% rms over two time constants")
    return {"agreement_pct": agreement, "agreement_cpu_s": fit_cpu + step_cpu}, params, calibration, locks[fin]["levels"]


def calibrated_preset(params, calibration):
    """Band, centre VCTRL and ring gain there, from the model's calibration at this corner."""
    curve = model.BandCurve(params.band_vctrl, params.band_hz[calibration.band])
    return calibration.band, calibration.vctrl_centre, curve.gain(calibration.vctrl_centre)


def presence_share(table, vdd, start, stop):
    """Share of PH4 rising edges in start..stop at which the presence samplers disagree.

    PH4 lies half a ring cycle from both samplers' clocks, so it reads the
    settled latches as the logic would.
    """
    t = table["time"]
    reads = crossings(t, table["v(ph4)"], vdd / 2, hysteresis=0.2)
    reads = reads[(reads >= start) & (reads <= stop)]
    if reads.size < 4:
        raise MeasureError("too few PH4 edges to read the presence samplers")
    first = np.interp(reads, t, table["v(present_a)"]) > vdd / 2
    second = np.interp(reads, t, table["v(present_b)"]) > vdd / 2
    return float(np.mean(first != second))


def reduced_centre(loop, points=(0.75, 0.8, 0.85)):
    """Band nearest the target and the VCTRL that centres it, from free runs of the ring with its receiver and buffers."""
    target = loop.fin / 4
    (survey,), cpu = modelbench.free_runs(loop.corner, loop.folder, "power_survey",
                                          [(None, [(band, modelbench.SURVEY_VCTRL) for band in range(8)])])
    running = {band: hz for band, hz in enumerate(survey) if hz is not None}
    if not running:
        raise MeasureError("no band oscillates at mid VCTRL")
    band = min(running, key=lambda code: abs(running[code] - target))
    (values,), more = modelbench.free_runs(loop.corner, loop.folder, "power_detail",
                                           [(None, [(band, vctrl) for vctrl in points])])
    curve = model.BandCurve(list(points), values)
    vcentre = curve.solve(target)
    if vcentre is None:
        raise MeasureError(f"band {band} does not reach {target / 1e6:.1f} MHz between {points[0]} and {points[-1]} V")
    say(f"power: band {band} reaches {target / 1e6:.1f} MHz at {vcentre:.4f} V with injection off "
        f"(reduced deck, {cpu + more:.1f} s CPU)")
    return band, vcentre, cpu + more


def run_power(loop, acquire=20e-9, cycles=4):
    """Supply power of the whole deck, locked near the centre, over whole divided cycles with the pump released.

    The ring starts from its band and VCTRL at the target with injection
    off, which the injection's own shift keeps well inside the lock range.
    """
    band, vcentre, search_cpu = reduced_centre(loop)
    divided = 32.0 / loop.fin
    stop = acquire + cycles * divided
    before = loop.cpu
    table = loop.simulate(
        "power",
        ["v(ckp)", "v(ckn)", *(f"v({node})" for node in RING), "i(vdd)"],
        band=band,
        vctrl=vcentre,
        inj_en=1,
        hold="release",
        stop=stop,
        delay=0.0,
        release=acquire / 2,
    )
    run_cpu = loop.cpu - before
    inputs, ring = loop.edges(table)
    held = ring[ring > acquire]
    if abs(frequency(held) * 4 / loop.fin - 1) > 1e-3:
        raise MeasureError(f"ring at {frequency(held) / 1e6:.2f} MHz is not locked, so no power is given")
    power = average_power(table["time"], table["i(vdd)"], loop.corner.vdd, start=acquire)
    say(f"power: {power * 1e3:.3f} mW over {cycles} divided cycles from {acquire * 1e9:g} ns, locked "
        f"(whole transistor deck, {run_cpu:.1f} s CPU)")
    return {"loop_mw": power * 1e3, "search_cpu_s": search_cpu, "cpu_s": run_cpu}


def bench_cpu():
    """CPU seconds of this script and every simulation that it ran."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main():
    parser = argparse.ArgumentParser(description="Alnyx closed-loop bench")
    parser.add_argument("mode", choices=["loop", "power"])
    parser.add_argument("--fin", type=float, default=float(os.environ.get("SIGNOFF_FIN", 1.6e9)))
    parser.add_argument("--vin", type=float, default=0.2, help="differential input, V peak to peak")
    parser.add_argument("--stop", type=float, help="closed-loop run, s (2.4 us), or settling run (from the model)")
    parser.add_argument("--error", type=float, default=45.0, help="starting phase error, input degrees")
    parser.add_argument("--detune", type=float, default=0.003, help="starting detune, share of frequency, negative is slow")
    parser.add_argument("--folder", default="build/loop")
    args = parser.parse_args()

    corner = Corner.from_environment()
    netlists = [corner.netlist]
    folder = Path(os.environ.get("SIGNOFF_DIR", args.folder))

    whole = os.environ.get("ALNYX_WHOLE_LOOP") == "1"
    loop = Loop(corner, netlists, folder, args.fin, args.vin)
    try:
        if args.mode == "loop":
            figures, params, calibration, levels = run_agreement(corner, folder, args.fin)
            preset = calibrated_preset(params, calibration)
            loop.trim = calibration.trim
            if whole:
                figures.update(run_loop(loop, args.stop or 2.4e-6, args.error, args.detune, preset))
            else:
                figures.update(run_substitute(corner, netlists, folder, args.fin, args.vin, params, calibration, levels,
                                              args.stop, args.error, args.detune))
        else:
            figures = run_power(loop)
    except (SimulationError, WaveformError, MeasureError, ModelError, modelbench.BenchError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        return 1
    figures["bench_cpu_s"] = bench_cpu()
    say(f"bench: {figures['bench_cpu_s']:.1f} s CPU")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
