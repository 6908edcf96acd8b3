"""Model bench: block runs at the corner, the parameter fit and the loop figures."""

import json
import math
import re
import resource
from pathlib import Path

import numpy as np

from alnyx import model, noise
from alnyx.measure import MeasureError, circular_mean_degrees, crossings, edge_phase_degrees, frequency, wrap_degrees
from alnyx.spice import SimulationError, run_deck
from alnyx.waves import read_table

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "alnyx.spice"
FINS = (1.2e9, 1.6e9)
VIN_PP = 0.2
SURVEY_VCTRL = 0.8
DETAIL_VCTRL = (0.75, 0.85, 0.9, 0.95, 1.0)
# A detail point this close to the survey would leave a segment whose slope is mostly the two runs' error,
# so it moves to the spare point, at least 30 mV from any survey that can be this close to a detail point
DETAIL_CLEARANCE = 0.02
DETAIL_SPARE = 0.8
FIRST_SPAN = 18e-9
# Long enough for three periods of the slowest band at ss (about 175 MHz) after settling
STEP_SPAN = 22e-9
STEP_SETTLE = 5e-9
STEP_EDGE = 0.5e-9
RING_STEP = 20e-12
TEMP_STEP = 10.0
HELD_DETUNE = 0.004
FAR_DETUNE = 0.15
STEPS_PER_CYCLE = 50
TAP_LOAD = "19.3f"


def say(text):
    print(f"model: {text}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


class BenchError(RuntimeError):
    """A block run or fit that the bench cannot complete."""


# Netlist ports

def subckt_ports(netlist, name):
    """Port list of a subcircuit in a netlist file, continuation lines included."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$((?:\n\+.*$)*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"{netlist}: no subcircuit {name}")
    words = (match.group(1) + " " + match.group(2).replace("\n+", " ")).split()
    return [word.upper() for word in words if "=" not in word]


# Ring with its receiver and phase buffers

BUFFERS = [("s1p", "s1n"), ("s2p", "s2n"), ("s3p", "s3n"), ("s4p", "s4n"),
           ("s1n", "s1p"), ("s2n", "s2p"), ("s3n", "s3p"), ("s4n", "s4p")]


STAGE_NETS = {f"s{stage}{side}" for stage in range(1, 5) for side in "pn"}
SHARED_NETS = STAGE_NETS | {"rxp", "rxn", "vbn"} | {f"tap{number}" for number in range(8)}


def ring_node_loads(top=TOP):
    """The top level's detector, its dummy pairs and their routes on the ring nodes, as reduced-deck lines.

    The detector itself goes in, clocked from the deck's receiver and enabled
    from its tap, at the middle trim code with its outputs on their route
    loads, because its blend and hold clock pairs load stages 1 to 3 through
    their drains and a dummy pair with its drain at VDD left the ring 0.3%
    faster at tt. Nets of the top level that the deck lacks get a private name.
    """
    text = re.sub(r"\n\+", " ", Path(top).read_text())
    ports = subckt_ports(top, "alnyx")
    trims = sorted((port for port in ports if re.fullmatch(r"TRIM\d+", port)), key=lambda port: int(port[4:]))
    if not trims:
        raise BenchError(f"{top}: no TRIM ports for the detector")
    rename = {"vdd": "vdd", "vss": "0"}
    rename.update({port.lower(): "vdd" if bit == len(trims) - 1 else "0" for bit, port in enumerate(trims)})

    def net(word):
        word = word.lower()
        if word in rename:
            return rename[word]
        return word if word in SHARED_NETS else f"det_{word}"

    # Take every device on a ring node, then the kit devices on the nets that those bring, such as the dummies' tails
    lines, private, taken = [], set(), set()
    found = False
    for sweep in range(2):
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if not words or words[0][0] not in "xX" or words[0] in taken:
                continue
            nets = [word for word in words[1:] if "=" not in word]
            cell = nets[-1].lower()
            touched = {net(word) for word in nets[:-1]}
            if sweep == 0 and (cell in ("ring", "clkbuf") or not STAGE_NETS & touched):
                continue
            if sweep == 1 and (not cell.startswith("sky130_fd_pr__") or not private & touched):
                continue
            taken.add(words[0])
            found = found or cell == "ipd"
            mapped = [net(word) for word in nets[:-1]]
            private.update(word for word in mapped if word.startswith("det_"))
            params = [word for word in words[1:] if "=" in word]
            lines.append(" ".join([f"Xload{words[0][1:]}", *mapped, nets[-1], *params]))
    if not found:
        raise BenchError(f"{top}: no ipd instance on the ring nodes to copy onto the reduced deck")
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) >= 4 and words[0][0] in "cC" and (words[1].lower() in STAGE_NETS or net(words[1]) in private):
            lines.append(f"Cload{words[0][1:]} {net(words[1])} 0 {words[3]} $ route in the top level")
    return lines


def ring_deck(corner, title, stimulus, controls, replica=False, inj_en="Vinj_en inj_en 0 0"):
    lines = [f"Xph{k} {p} {n} ph{k} tap{k} vdd 0 clkbuf" for k, (p, n) in enumerate(BUFFERS)]
    lines += ring_node_loads()
    lines += [f"Cload{k} ph{k} 0 150f" for k in range(8)]
    lines += [f"Ctap{k} tap{k} 0 {TAP_LOAD}" for k in range(8)]
    if replica:
        lines += ["Xrep rxp rxn repout reptap vdd 0 repbuf",
                  "Crepout repout 0 19f $ route and three presence sampler inputs",
                  "Creptap reptap 0 1.5f"]
    buffers = "\n".join(lines)
    return f"""* Alnyx model bench: {title} at {corner.name}
.include {corner.header}
.include {corner.netlist}
.option method=trap

* supply, bias and forwarded clock
Vdd vdd 0 {corner.vdd:g}
Ibias vdd ibias 20u
{stimulus}
Xrx ckp ckn ibias rxp rxn vcm nbias vdd 0 cml_rx
Cw_rxp rxp 0 15f $ route to injector and replica
Cw_rxn rxn 0 15f
Cw_vcm vcm 0 15f
Cw_nbias nbias 0 30f

* ring, band code and held VCTRL
Xring rxp vcm inj_en band0 band1 band2 vctrl nbias s1p s1n s2p s2n s3p s3n s4p s4n vbn vdd 0 ring
{inj_en}
Vband0 band0 0 pwl(0 0 1 0)
Vband1 band1 0 pwl(0 0 1 0)
Vband2 band2 0 pwl(0 0 1 0)
Vvctrl vctrl 0 pwl(0 0.8 1 0.8)

* phase buffers at their loads
{buffers}

* kick the ring
.ic v(s1p)={corner.vdd:g} v(s1n)=1.0

.control
{controls}
quit
.endc
.end
"""


def band_levels(corner, band):
    level = corner.vdd
    return "\n".join(f"alter @vband{bit}[pwl] = [ 0 {level * (band >> bit & 1):g} 1 {level * (band >> bit & 1):g} ]"
                     for bit in range(3))


QUIET_INPUT = "Vckp ckp 0 0.9\nVckn ckn 0 0.9"


def free_runs(corner, folder, name, groups):
    """Free-running frequency (injection off) at each step of each group, in one deck.

    A group is (temperature or None, [(band, VCTRL), ...]) and runs as one
    transient whose band code and VCTRL step every STEP_SPAN after the first
    FIRST_SPAN, so the ring starts once a group. Groups at another
    temperature must come last, because the option holds for the rest of the deck.
    """
    controls = []
    outputs = []
    spans = []
    for index, (temp_c, steps) in enumerate(groups):
        output = f"{name}_{index}.txt"
        if temp_c is not None:
            controls.append(f"option temp={temp_c:g}")
        times = [0.0] + [FIRST_SPAN + k * STEP_SPAN for k in range(len(steps))]
        stop = times[-1]
        windows = [(max(begin, FIRST_SPAN - STEP_SPAN) + STEP_SETTLE, end)
                   for begin, end in zip(times[:-1], times[1:])]
        levels = {f"vband{bit}": [corner.vdd * (band >> bit & 1) for band, _ in steps] for bit in range(3)}
        levels["vvctrl"] = [vctrl for _, vctrl in steps]
        for source, values in levels.items():
            points = [f"0 {values[0]:g}"]
            for moment, before, after in zip(times[1:-1], values[:-1], values[1:]):
                points += [f"{moment:.4e} {before:g}", f"{moment + STEP_EDGE:.4e} {after:g}"]
            points.append(f"{stop:.4e} {values[-1]:g}")
            controls.append(f"alter @{source}[pwl] = [ {' '.join(points)} ]")
        controls += [f"tran {RING_STEP:g} {stop:.4e} 0 {RING_STEP:g}", f"wrdata {output} v(ph0)", "destroy all"]
        outputs.append(output)
        spans.append(windows)
    deck = ring_deck(corner, name, QUIET_INPUT, "\n".join(controls))
    cpu = run_deck(deck, folder, name, outputs)
    results = []
    for output, windows in zip(outputs, spans):
        wave = read_table(Path(folder) / output, required=["v(ph0)"])
        edges = crossings(wave["time"], wave["v(ph0)"], corner.vdd / 2, hysteresis=0.3)
        group = []
        for begin, end in windows:
            inside = edges[(edges > begin) & (edges < end)]
            group.append(frequency(inside) if inside.size >= 2 else None)
        results.append(group)
    return results, cpu


def forwarded_clock(segments, amplitude):
    """Sine at the pads through 50 ohm a leg, phase-continuous over (start, frequency) segments."""
    terms = []
    for index, (start, hz) in enumerate(segments):
        if index + 1 < len(segments):
            span = segments[index + 1][0] - start
            terms.append(f"{hz:.9e}*min(max(time-{start:.6e},0),{span:.6e})")
        else:
            terms.append(f"{hz:.9e}*max(time-{start:.6e},0)")
    phase = " + ".join(terms)
    half = amplitude / 2
    return (f"Bckp ckp_src 0 V = 0.9 + {half:g}*sin(6.283185307179586*({phase}))\n"
            f"Bckn ckn_src 0 V = 0.9 - {half:g}*sin(6.283185307179586*({phase}))\n"
            "Rckp ckp_src ckp 50\nRckn ckn_src ckn 50")


# Locked and pulled ring

class LockRun:
    """One transient of the ring at a held VCTRL: held in lock at two detunes, pulled far off lock, then free.

    Segments: acquiring at the guessed centre; locked with the input
    HELD_DETUNE below and then above the guessed centre; pulled with the input FAR_DETUNE above and then below it;
    free running with injection gated off. The pulled pair gives the
    free-running frequency with injection, because the pulling towards the
    input cancels between them.
    """

    def __init__(self, fin, guess_hz, spans=None):
        self.fin = fin
        self.centre_in = 4.0 * guess_hz
        low, high = self.centre_in * (1 - HELD_DETUNE), self.centre_in * (1 + HELD_DETUNE)
        period = 1.0 / guess_hz
        if spans is None:
            # Acquire at the guessed centre first, because the ring starts from a kick far from lock
            spans = [("acquire", 10, self.centre_in), ("held_low", 15, low), ("held_high", 12, high),
                     ("far_high", 6, self.centre_in * (1 + FAR_DETUNE)),
                     ("far_low", 6, self.centre_in * (1 - FAR_DETUNE)), ("free", 6, fin)]
        self.segments = []
        start = 0.0
        for name, cycles, hz in spans:
            self.segments.append((name, start, start + cycles * period, hz))
            start += cycles * period
        self.stop = self.segments[-1][2]

    def deck(self, corner, band, vctrl, name="lock"):
        stimulus = forwarded_clock([(start, hz) for _, start, _, hz in self.segments], VIN_PP)
        step = 1.0 / max(hz for *_, hz in self.segments) / STEPS_PER_CYCLE
        free = [start for label, start, _, _ in self.segments if label == "free"]
        if free:
            inj_en = (f"Vinj_en inj_en_s 0 pwl(0 {corner.vdd:g} {free[0]:.4e} {corner.vdd:g} "
                      f"{free[0] + 50e-12:.4e} 0)\nRinj_en inj_en_s inj_en 1k")
        else:
            inj_en = f"Vinj_en inj_en_s 0 {corner.vdd:g}\nRinj_en inj_en_s inj_en 1k"
        save = "v(ckp) v(ckn) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(rxp) v(rxn) v(vbn) v(tap4) v(repout) v(ph0)"
        controls = "\n".join([band_levels(corner, band), f"alter @vvctrl[pwl] = [ 0 {vctrl:.6f} 1 {vctrl:.6f} ]",
                              f"save {save}", f"tran {step:.4e} {self.stop:.4e} 0 {step:.4e}",
                              f"wrdata {name}.txt {save}"])
        return ring_deck(corner, f"{name} run at {self.fin / 1e9:g} GHz", stimulus, controls,
                         replica=True, inj_en=inj_en)

    def locked(self, table, vdd, name, spread_deg=20.0):
        """Whether the ring holds lock over the second half of a segment."""
        ring, _, times, phases = self.edges(table, vdd)
        start, stop, hz = self.window(name, 0.5)
        inside = (times > start) & (times < stop)
        if inside.sum() < 3:
            raise MeasureError(f"{name}: too few ring edges")
        spread = np.ptp(wrap_degrees(phases[inside] - circular_mean_degrees(phases[inside])))
        ring_hz = frequency(ring[(ring > start) & (ring < stop)])
        return bool(spread < spread_deg and abs(4 * ring_hz / hz - 1) < 1e-3)

    def window(self, name, settle):
        for label, start, stop, hz in self.segments:
            if label == name:
                return start + settle * (stop - start), stop, hz
        raise KeyError(name)

    def edges(self, table, vdd):
        t = table["time"]
        inputs = crossings(t, table["v(ckp)"] - table["v(ckn)"], 0.0, hysteresis=0.02)
        ring = crossings(t, table["v(s1p)"] - table["v(s1n)"], 0.0, hysteresis=0.05)
        taps = {name: crossings(t, table[f"v({name})"], vdd / 2, hysteresis=0.2)
                for name in ("tap4", "ph0", "repout")}
        taps["blend"], taps["receiver"] = blend_edges(table)
        times, phases = edge_phase_degrees(inputs, ring)
        return ring, taps, times, phases

    def measure_free(self, table, vdd):
        """Free-running frequency with injection off, and with injection from the pulled pair."""
        ring, taps, _, _ = self.edges(table, vdd)
        start, stop, _ = self.window("free", 0.4)
        edges = taps["ph0"][(taps["ph0"] > start) & (taps["ph0"] < stop)]
        result = {"free_hz": frequency(edges)}

        # Sample the turning phase at both crossings of stage 1, half a ring cycle and two input cycles apart
        t = table["time"]
        inputs = crossings(t, table["v(ckp)"] - table["v(ckn)"], 0.0, hysteresis=0.02)
        stage = table["v(s1p)"] - table["v(s1n)"]
        both = np.sort(np.concatenate([crossings(t, stage, 0.0, "rise", hysteresis=0.05),
                                       crossings(t, stage, 0.0, "fall", hysteresis=0.05)]))
        times, phases = edge_phase_degrees(inputs, both)
        for name in ("far_high", "far_low"):
            start, stop, hz = self.window(name, 0.25)
            inside = (times > start) & (times < stop)
            result[f"{name}_hz"] = pulled_frequency(times[inside], phases[inside], hz)
            result[f"{name}_fin"] = hz
        return result

    def measure(self, table, vdd):
        """Everything the fit needs; the held points must both be locked."""
        result = self.measure_free(table, vdd)
        ring, taps, times, phases = self.edges(table, vdd)
        for name in ("held_low", "held_high"):
            start, stop, hz = self.window(name, 0.5)
            inside = (times > start) & (times < stop)
            if inside.sum() < 5:
                raise MeasureError(f"{name}: too few ring edges")
            spread = np.ptp(wrap_degrees(phases[inside] - circular_mean_degrees(phases[inside])))
            ring_hz = frequency(ring[(ring > start) & (ring < stop)])
            if spread > 3.0 or abs(4 * ring_hz / hz - 1) > 1e-3:
                raise MeasureError(f"{name}: the ring is not locked ({spread:.1f} deg of phase spread, "
                                   f"{ring_hz / 1e6:.2f} MHz against {hz / 4e6:.2f})")
            result[f"{name}_psi"] = circular_mean_degrees(phases[inside])
            result[f"{name}_lag_ps"] = 1e12 * blend_lag(taps["blend"], taps["receiver"], start, stop)
            result[f"{name}_presence"] = presence_phase(taps["tap4"], taps["repout"], start, stop, hz)
            result[f"{name}_fin"] = hz
        result["levels"] = self.levels(table, "held_low", vdd)
        return result

    def levels(self, table, name, vdd):
        """Stage 1's levels, VBN, and the receiver's and PH0 buffer's delays over a held segment."""
        start, stop, hz = self.window(name, 0.5)
        t = table["time"]
        inside = (t > start) & (t < stop)
        plus, minus = table["v(s1p)"][inside], table["v(s1n)"][inside]
        pads = crossings(t, table["v(ckp)"] - table["v(ckn)"], 0.0, "fall", hysteresis=0.02)
        _, receiver = blend_edges(table)
        receiver = receiver[(receiver > start) & (receiver < stop)]
        index = np.searchsorted(pads, receiver) - 1
        if receiver.size < 4 or index.min() < 0:
            raise MeasureError(f"{name}: too few receiver crossings for its delay")
        stage = crossings(t, table["v(s1p)"] - table["v(s1n)"], 0.0, "rise", hysteresis=0.05)
        stage = stage[(stage > start) & (stage < stop)]
        phase = crossings(t, table["v(ph0)"], vdd / 2, "rise", hysteresis=0.2)
        later = np.searchsorted(phase, stage)
        if stage.size < 4 or later.max() >= phase.size:
            raise MeasureError(f"{name}: too few stage 1 and PH0 edges for the buffer delay")
        blend, falling = blend_edges(table)
        lock_lag = blend_lag(blend, falling, start, stop)
        blend = blend[(blend > start) & (blend < stop)]
        if blend.size < 2:
            raise MeasureError(f"{name}: too few blend crossings for the stages' common-mode ripple")
        ripple = {stage: common_ripple(t[inside], 0.5 * (table[f"v(s{stage}p)"] + table[f"v(s{stage}n)"])[inside],
                                       blend[0], hz / 4.0)
                  for stage in (1, 2, 3)}
        shape = {stage: common_ripple(t[inside], (table[f"v(s{stage}p)"] - table[f"v(s{stage}n)"])[inside],
                                      blend[0], hz / 4.0, SHAPE_HARMONICS)
                 for stage in (1, 2, 3)}
        return {
            "common_v": float(np.mean(0.5 * (plus + minus))),
            "amplitude_v": float(0.5 * np.ptp(plus - minus)),
            "ripple": ripple,
            "shape": shape,
            "lock_lag_s": lock_lag,
            "vbn_v": float(np.mean(table["v(vbn)"][inside])),
            "receiver_delay_s": float(np.mean(receiver - pads[index])),
            "buffer_delay_s": float(np.mean(phase[later] - stage)),
        }


def lock_fit(corner, folder, fin, band, curve, attempts=2):
    """Lock run at the VCTRL that centres the ring, moved once if the held points were not both locked."""
    vctrl = curve.solve(fin / 4)
    if vctrl is None:
        raise MeasureError(f"band {band} does not reach {fin / 4e6:.0f} MHz")
    name = f"lock_{fin / 1e9:.1f}".replace(".", "p")
    cpu = 0.0
    for attempt in range(attempts):
        lock = LockRun(fin, fin / 4)
        cpu += run_deck(lock.deck(corner, band, vctrl, name), folder, name, [f"{name}.txt"])
        table = read_table(Path(folder) / f"{name}.txt")
        try:
            measured = lock.measure(table, corner.vdd)
            fit = fit_lock(measured)
            fit["free_hz"] = measured["free_hz"]
            fit["levels"] = measured["levels"]
            return fit, vctrl, cpu
        except MeasureError as error:
            if attempt + 1 == attempts:
                raise
            free = lock.measure_free(table, corner.vdd)
            injected = 0.5 * (free["far_high_hz"] + free["far_low_hz"])
            gain = curve.gain(vctrl)
            moved = vctrl + (fin / 4 - injected) / gain
            say(f"{fin / 1e9:g} GHz: {error}; the ring ran at {injected / 1e6:.2f} MHz with injection, "
                f"so VCTRL moves from {vctrl:.4f} to {moved:.4f} V")
            vctrl = moved
    raise MeasureError("no lock run")


def edge_check(corner, folder, fin, band, vctrl, free_hz, half):
    """Which of two held inputs, detuned by the fitted half range either side of 4 f_free, keeps lock.

    The detune is that of the input from four times the free-running ring
    with injection off. The side that keeps lock is the side of the lock
    range's centre, so the pair shows the direction of the asymmetry.
    """
    centre = 4.0 * free_hz
    # Return for 20 cycles, about two injection time constants where the range is narrowest (ff)
    spans = [("acquire", 10, centre), ("below", 11, centre / (1 + half)),
             ("return", 20, centre), ("above", 11, centre / (1 - half))]
    run = LockRun(fin, free_hz, spans)
    name = f"edges_{fin / 1e9:.1f}".replace(".", "p")
    cpu = run_deck(run.deck(corner, band, vctrl, name), folder, name, [f"{name}.txt"])
    table = read_table(Path(folder) / f"{name}.txt")
    if not run.locked(table, corner.vdd, "return"):
        raise MeasureError(f"{name}: the ring does not lock again at 4 f_free")
    return {side: run.locked(table, corner.vdd, side) for side in ("below", "above")}, cpu


def transistor_direction(held):
    """+1 when only the input above 4 f_free keeps lock, -1 when only the one below does, else 0."""
    if held["above"] == held["below"]:
        return 0
    return 1 if held["above"] else -1


RIPPLE_HARMONICS = (2, 4, 6, 8)
SHAPE_HARMONICS = (1, 3, 5, 7, 9, 11)


def common_ripple(t, common, origin, ring_hz, harmonics=RIPPLE_HARMONICS):
    """Mean and harmonics of a stage's common mode (or difference), in ring cycles after the blend's crossing at origin.

    Returns [mean, [(harmonic, cosine, sine), ...]] in volts, so that the
    common mode is mean + sum(cosine cos(2 pi h x) + sine sin(2 pi h x)),
    with x the ring cycles since origin.
    """
    if t.size < 8 * max(harmonics):
        raise MeasureError("too few points for the common-mode ripple")
    cycles = (np.asarray(t) - origin) * ring_hz
    columns = [np.ones_like(cycles)]
    for harmonic in harmonics:
        columns += [np.cos(2 * np.pi * harmonic * cycles), np.sin(2 * np.pi * harmonic * cycles)]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, np.asarray(common), rcond=None)
    terms = [(harmonic, float(solution[1 + 2 * k]), float(solution[2 + 2 * k])) for k, harmonic in enumerate(harmonics)]
    return [float(solution[0]), terms]


def ripple_expression(ripple, cycles):
    """Behavioural expression of a common mode from common_ripple, with cycles an expression in ring cycles."""
    mean, terms = ripple
    parts = [f"{mean:.6f}"]
    for harmonic, cosine, sine in terms:
        angle = f"6.283185307179586*{harmonic}*({cycles})"
        parts.append(f"{cosine:+.6f}*cos({angle}) {sine:+.6f}*sin({angle})")
    return " ".join(parts)


def blend_edges(table):
    """Rising crossings of the equal blend of stage 1 and stage 2, and falling crossings of the receiver output."""
    t = table["time"]
    blend = table["v(s1p)"] - table["v(s1n)"] + table["v(s2p)"] - table["v(s2n)"]
    swing = np.ptp(blend)
    receiver = table["v(rxp)"] - table["v(rxn)"]
    return (crossings(t, blend, 0.0, "rise", hysteresis=0.1 * swing),
            crossings(t, receiver, 0.0, "fall", hysteresis=0.1 * np.ptp(receiver)))


def blend_lag(blend, receiver, start, stop):
    """Mean lag of the blend's rising crossing on the nearest falling crossing of the receiver output."""
    lags = []
    for edge in blend[(blend > start) & (blend < stop)]:
        nearest = np.searchsorted(receiver, edge)
        if 0 < nearest < receiver.size:
            before, after = edge - receiver[nearest - 1], edge - receiver[nearest]
            lags.append(before if abs(before) < abs(after) else after)
    if len(lags) < 4:
        raise MeasureError("too few blend and receiver crossings for the detector's input lag")
    return float(np.mean(lags))


def presence_phase(clocks, data, start, stop, hz):
    """Input phase (degrees) of the PH4 tap edge after the replica's rising crossing."""
    angles = []
    for edge in clocks[(clocks > start) & (clocks < stop)]:
        before = data[data < edge]
        if before.size:
            angles.append(360.0 * ((edge - before[-1]) * hz % 1.0))
    if len(angles) < 4:
        raise MeasureError("too few replica edges for the presence phase")
    return circular_mean_degrees(angles) % 360.0


def pulled_frequency(times, phases, fin):
    """Mean ring frequency over whole turns of the injection phase."""
    if times.size < 4:
        raise MeasureError("too few ring edges while pulled")
    unwrapped = np.degrees(np.unwrap(np.radians(phases)))
    turns = math.floor(abs(unwrapped[-1] - unwrapped[0]) / 360.0)
    if turns < 1:
        raise MeasureError("the injection phase made no whole turn while pulled")
    sign = 1.0 if unwrapped[-1] > unwrapped[0] else -1.0
    goal = unwrapped[0] + sign * 360.0 * turns
    index = int(np.flatnonzero(sign * (unwrapped - goal) >= 0)[0])
    share = (goal - unwrapped[index - 1]) / (unwrapped[index] - unwrapped[index - 1])
    end = times[index - 1] + share * (times[index] - times[index - 1])
    slope = sign * 360.0 * turns / (end - times[0])
    return (fin - slope / 360.0) / 4.0


def half_range(result, injected):
    """Half lock range (share of frequency) that puts the held points' phase difference on Adler's curve."""
    low = 4.0 * injected / result["held_low_fin"] - 1.0
    high = 4.0 * injected / result["held_high_fin"] - 1.0
    turn = float(wrap_degrees(result["held_low_psi"] - result["held_high_psi"]))

    # Solve asin(-low/h) - asin(-high/h) = turn for h, which the gap falls with
    def gap(half):
        return math.degrees(math.asin(-low / half) - math.asin(-high / half)) - turn

    lower, upper = max(abs(low), abs(high)) * 1.000001, 0.3
    if not low > high or turn >= 0 or gap(lower) > 0 or gap(upper) < 0:
        raise MeasureError(f"the injection phase moves {turn:+.1f} deg between the held points "
                           f"({100 * low:+.2f}% and {100 * high:+.2f}% of detune), which no lock range fits")
    for _ in range(60):
        middle = 0.5 * (lower + upper)
        if gap(middle) < 0:
            lower = middle
        else:
            upper = middle
    return 0.5 * (lower + upper)


def fit_lock(result, rounds=4):
    """Injection shift, half lock range, centre phase and detector line from a lock run (Adler fit).

    The pulled pair's mean gives the free-running frequency with injection to
    first order. Each round fits the half range to the held points, then
    takes out the pulling of each pulled run by Adler's beat, sqrt(D^2 - dL^2).
    """
    free = result["free_hz"]
    injected = 0.5 * (result["far_high_hz"] + result["far_low_hz"])
    for _ in range(rounds):
        half = half_range(result, injected)
        estimates = []
        for name, side in (("far_high", 1.0), ("far_low", -1.0)):
            target = result[f"{name}_fin"] / 4.0
            beat = result[f"{name}_hz"] - target
            estimates.append(target - side * math.hypot(beat, half * target))
        injected = 0.5 * sum(estimates)
    half = half_range(result, injected)
    shift = injected / free - 1.0
    low = 4.0 * injected / result["held_low_fin"] - 1.0
    high = 4.0 * injected / result["held_high_fin"] - 1.0
    centre_psi = result["held_low_psi"] - math.degrees(math.asin(-low / half))

    # Blend lag against detune, and the presence phase against the model's phase
    lag_low, lag_high = result["held_low_lag_ps"], result["held_high_lag_ps"]
    slope = (lag_low - lag_high) / (100.0 * (low - high))
    offset = lag_low - slope * 100.0 * low
    presence = []
    for name in ("held_low", "held_high"):
        model_psi = result[f"{name}_psi"] - centre_psi
        presence.append(result[f"{name}_presence"] - model_psi)
    return {
        "shift": shift,
        "half": half,
        "centre_psi": centre_psi,
        "ring_offset_ps": offset,
        "ring_slope_ps_per_pct": slope,
        "presence_phase_deg": circular_mean_degrees(presence) % 360.0,
    }


# Top-level wiring of the tracking sampler into the pump

def instances(netlist, cell):
    """Instance lines of cell inside the top level, as lists of nets."""
    text = Path(netlist).read_text()
    text = re.sub(r"\n\+", " ", text)
    found = []
    for line in text.splitlines():
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        if words and words[0][0] in "xX" and nets and nets[-1].lower() == cell:
            found.append(nets[:-1])
    return found


def sampler_wiring(netlist, top=TOP):
    """Which pump inputs the detector's Q and QB drive, read from the top level."""
    pump_ports = subckt_ports(netlist, "charge_pump")
    detector_ports = subckt_ports(netlist, "ipd")
    pumps = instances(top, "charge_pump")
    if len(pumps) != 1:
        raise BenchError(f"{top}: expected one charge_pump instance, found {len(pumps)}")
    pump = dict(zip(pump_ports, pumps[0]))
    for detector in instances(top, "ipd"):
        pins = dict(zip(detector_ports, detector))
        drives = {port: pins[output] for port in ("UP", "DN") for output in ("Q", "QB")
                  if pump.get(port, "").lower() == pins[output].lower()}
        if len(drives) == 2:
            return {port: ("Q" if net.lower() == pins["Q"].lower() else "QB") for port, net in drives.items()}
    raise BenchError(f"{top}: no ipd instance drives both UP and DN of the pump")


def instance_line(name, cell, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"no bench net for {cell} ports {', '.join(missing)}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


# Pump with its filter

def pump_run(corner, folder, ring_hz, vctrl, packets=4, drift_s=60e-9):
    """Packet per ICP code for a sampler decision of 1 and of 0, forced packets and drift with HOLD."""
    ports = subckt_ports(corner.netlist, "charge_pump")
    wiring = sampler_wiring(corner.netlist)
    period = 1.0 / ring_hz
    cycle = 8 * period
    start = 10e-9
    first_window = start + 7 * period

    # Change the decision half a divided cycle before a group's first window, well clear of any window
    def group(number):
        return first_window + number * packets * cycle - cycle / 2

    decide_one = start
    decide_zero = group(1)
    forced_up = group(2)
    forced_down = group(3)
    hold = group(4)
    stop = hold + drift_s
    vdd = corner.vdd
    edge = 50e-12

    def levels(times_values):
        points = [f"0 {times_values[0][1] * vdd:g}"]
        for moment, value in times_values[1:]:
            before = points[-1].split()[1]
            points.append(f"{moment:.4e} {before}")
            points.append(f"{moment + edge:.4e} {value * vdd:g}")
        return "pwl(" + " ".join(points) + ")"

    forcing = "FORCE" in ports
    sample = [(0, 1), (decide_zero, 0), (forced_up, 0)]
    force = [(0, 0), (forced_up, 1), (hold, 0)] if forcing else [(0, 0)]
    fdir = [(0, 1), (forced_down, 0)]
    hold_level = [(0, 1), (start - 2e-9, 0), (hold, 1)]
    q_of = {"Q": sample, "QB": [(moment, 1 - value) for moment, value in sample]}
    sources = [
        f"Vup up_s 0 {levels(q_of[wiring['UP']])}", "Rup up_s up 1k",
        f"Vdn dn_s 0 {levels(q_of[wiring['DN']])}", "Rdn dn_s dn 1k",
        f"Vhold hold_s 0 {levels(hold_level)}", "Rhold hold_s hold 1k",
        f"Vforce force_s 0 {levels(force)}", "Rforce force_s force 1k",
        f"Vfdir fdir_s 0 {levels(fdir)}", "Rfdir fdir_s fdir 1k",
        "Vlow low_s 0 0", "Rlow low_s low 1k",
        f"Vhigh high_s 0 {vdd:g}", "Rhigh high_s high 1k",
        f"Vwin win_s 0 pulse(0 {vdd:g} {start + 7 * period:.4e} {edge:g} {edge:g} {period - edge:.4e} {cycle:.4e})",
        "Rwin win_s win 1k",
    ]
    pumps = []
    for code in range(4):
        nets = {"UP": "up", "DN": "dn", "WIN": "win", "HOLD": "hold", "FORCE": "force", "FDIR": "fdir",
                "PRESET": "low", "ICP0": "high" if code & 1 else "low", "ICP1": "high" if code & 2 else "low",
                "NBIAS": "nbias", "VCTRL": f"vctrl{code}", "VDD": "vdd", "VSS": "0"}
        pumps.append(instance_line(f"Xcp{code}", "charge_pump", ports, nets))
        pumps.append(f"Cring{code} vctrl{code} 0 200f $ ring loads and route on VCTRL")
    ics = " ".join(f"v(vctrl{code})={vctrl:.4f}" for code in range(4))
    probes = [first_window - 1e-9 + k * cycle for k in range(4 * packets + 1)]
    save = " ".join(f"v(vctrl{code})" for code in range(4))
    deck = f"""* Alnyx model bench: pump packets at {corner.name}
.include {corner.header}
.include {corner.netlist}
* A packet is about 0.2 fC, far below the default charge tolerance.
.option method=trap chgtol=1e-19

* supply and the receiver's bias for NBIAS
Vdd vdd 0 {vdd:g}
Ibias vdd ibias 20u
Vckp ckp 0 0.9
Vckn ckn 0 0.9
Xrx ckp ckn ibias rxp rxn vcm nbias vdd 0 cml_rx

* sampler decision as wired in the top level, window from the divider, register levels
{chr(10).join(sources)}

* one pump for each ICP code, each with its filter and the ring on VCTRL
{chr(10).join(pumps)}
.ic {ics}

.control
save {save}
tran 0.1n {stop:.4e} 0 0.1n
wrdata pump.txt {save}
quit
.endc
.end
"""
    cpu = run_deck(deck, folder, "pump", ["pump.txt"])
    table = read_table(Path(folder) / "pump.txt", required=[f"v(vctrl{code})" for code in range(4)])
    result = {"up_a": [], "dn_a": [], "sample_sign": [], "fdir_sign": [], "drift_v_per_s": []}
    for code in range(4):
        v = np.interp(probes, table["time"], table[f"v(vctrl{code})"])
        steps = np.diff(v)
        one = steps[:packets].mean()
        zero = steps[packets:2 * packets].mean()
        if one * zero >= 0:
            raise MeasureError(f"ICP code {code}: decisions of 1 and 0 move VCTRL the same way "
                               f"({one * 1e6:+.1f} and {zero * 1e6:+.1f} uV)")
        up, down = (one, zero) if one > 0 else (zero, one)
        result["up_a"].append(up * PUMP_CF * ring_hz)
        result["dn_a"].append(-down * PUMP_CF * ring_hz)
        result["sample_sign"].append(1 if one > 0 else -1)
        if forcing:
            forced_one = steps[2 * packets:3 * packets].mean()
            forced_zero = steps[3 * packets:].mean()
            if forced_one * forced_zero >= 0:
                raise MeasureError(f"ICP code {code}: FDIR does not set the forced direction")
            result["fdir_sign"].append(1 if forced_one > 0 else -1)
        drift = np.interp([hold + 10e-9, stop], table["time"], table[f"v(vctrl{code})"])
        result["drift_v_per_s"].append((drift[1] - drift[0]) / (stop - hold - 10e-9))
    return result, cpu


PUMP_CF = 5.06e-12 + 200e-15 + 6e-15
PRESET_SETTLED = 0.5e-3
PRESET_SPAN = 50e-9
PRESET_RUN = 1.5e-6


def preset_run(corner, folder):
    """VCTRL that the pump's preset holds, from a start at VDD as after power-up."""
    ports = subckt_ports(corner.netlist, "charge_pump")
    if "PRESET" not in ports:
        raise BenchError("the charge pump has no PRESET input, so VCTRL has no preset level")
    vdd = corner.vdd
    nets = {"UP": "low", "DN": "low", "WIN": "low", "HOLD": "high", "FORCE": "low", "FDIR": "low",
            "PRESET": "high", "ICP0": "high", "ICP1": "low", "NBIAS": "nbias", "VCTRL": "vctrl", "VDD": "vdd", "VSS": "0"}
    deck = f"""* Alnyx model bench: pump preset at {corner.name}
.include {corner.header}
.include {corner.netlist}
.option method=trap

* supply and the receiver's bias for NBIAS
Vdd vdd 0 {vdd:g}
Ibias vdd ibias 20u
Vckp ckp 0 0.9
Vckn ckn 0 0.9
Xrx ckp ckn ibias rxp rxn vcm nbias vdd 0 cml_rx

* register levels in reset, the pump held
Vlow low_s 0 0
Rlow low_s low 1k
Vhigh high_s 0 {vdd:g}
Rhigh high_s high 1k

* pump with its filter and the ring on VCTRL, started at VDD
{instance_line("Xcp", "charge_pump", ports, nets)}
Cring vctrl 0 200f $ ring loads and route on VCTRL
.ic v(vctrl)={vdd:g}

.control
save v(vctrl)
tran 1n {PRESET_RUN:.4e} 0 1n
wrdata preset.txt v(vctrl)
quit
.endc
.end
"""
    cpu = run_deck(deck, folder, "preset", ["preset.txt"])
    table = read_table(Path(folder) / "preset.txt", required=["v(vctrl)"])
    return preset_level(table["time"], table["v(vctrl)"], vdd), cpu


def preset_level(t, v, vdd, span=PRESET_SPAN, settled=PRESET_SETTLED):
    """VCTRL at the end of a run held with PRESET from VDD, once it has stopped moving."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise MeasureError("the preset record is short, ragged or not finite")
    if t[-1] - t[0] < span:
        raise MeasureError(f"the preset record is shorter than {span * 1e9:g} ns")
    level = float(v[-1])
    moved = abs(level - float(np.interp(t[-1] - span, t, v)))
    if moved > settled:
        raise MeasureError(f"VCTRL still moves {moved * 1e3:.2f} mV in the last {span * 1e9:g} ns of the preset")
    if not 0.0 < level < vdd:
        raise MeasureError(f"the preset leaves VCTRL at {level:.3f} V, outside the supply")
    return level


# Detector latch with the receiver's clock

class LatchRamp:
    """An ipd clocked by its own receiver, whose stage 1 to 3 inputs slide by step each ring period.

    start is the blend's lag on the receiver's falling crossing in ps, and a
    positive step moves the blend earlier. Each stage lags the one before by
    an eighth of the ring period, so the equal blend of stages 1 and 2
    crosses a sixteenth of the period after stage 1. Stage 3 clocks the hold
    latch and, through a phase buffer, the enable, as PH2 does in the top level.
    """

    def __init__(self, name, code, start_ps, step_ps, periods):
        self.name = name
        self.code = code
        self.start_ps = start_ps
        self.step_ps = step_ps
        self.periods = periods
        self.origin = None

    def lines(self, ports, bits, ring_hz, levels, vdd, first):
        fin = 4.0 * ring_hz
        period = 1.0 / ring_hz
        data_period = period - self.step_ps * 1e-12
        receiver_fall = (4 * round(first * ring_hz) + 0.5) / fin + levels["receiver_delay_s"]
        stage1 = receiver_fall + self.start_ps * 1e-12 - period / 16
        self.origin = stage1 + period / 16
        name = self.name

        # Give each stage the common-mode ripple of the lock run, which the injection locks to the receiver,
        # because the blend pairs' currents follow it
        locked = f"(time-{receiver_fall + levels['lock_lag_s']:.6e})*{ring_hz:.9e}"
        common = {stage: ripple_expression(levels["ripple"][stage], locked) for stage in (1, 2, 3)}
        # Shape each stage's difference as the lock run's, in ring cycles after the blend's place on the ramp
        sliding = f"(time-{self.origin:.6e})/{data_period:.6e}"
        difference = {stage: ripple_expression([0.0, [(h, 0.5 * c, 0.5 * s) for h, c, s in levels["shape"][stage][1]]],
                                               sliding) for stage in (1, 2, 3)}
        nets = {"S1P": f"{name}_s1p", "S1N": f"{name}_s1n", "S2P": f"{name}_s2p", "S2N": f"{name}_s2n",
                "S3P": f"{name}_s3p", "S3N": f"{name}_s3n",
                "RXP": f"{name}_rxp", "RXN": f"{name}_rxn", "VBN": "vbn", "EN": f"{name}_en", "DIV4": "hi",
                "Q": f"{name}_q", "QB": f"{name}_qb", "VDD": "vdd", "VSS": "0"}
        for bit in range(bits):
            nets[f"TRIM{bit}"] = "hi" if self.code >> bit & 1 else "0"
        half = VIN_PP / 2
        return [
            f"B{name}1p {name}_d1p 0 V = {common[1]} + ({difference[1]})",
            f"B{name}1n {name}_d1n 0 V = {common[1]} - ({difference[1]})",
            f"B{name}2p {name}_d2p 0 V = {common[2]} + ({difference[2]})",
            f"B{name}2n {name}_d2n 0 V = {common[2]} - ({difference[2]})",
            f"B{name}3p {name}_d3p 0 V = {common[3]} + ({difference[3]})",
            f"B{name}3n {name}_d3n 0 V = {common[3]} - ({difference[3]})",
            *(f"R{name}{node} {name}_d{node} {name}_s{node} 100" for node in ("1p", "1n", "2p", "2n", "3p", "3n")),
            f"V{name}ckp {name}_ckp_s 0 sin(0.9 {half:g} {fin:.9e})",
            f"V{name}ckn {name}_ckn_s 0 sin(0.9 {-half:g} {fin:.9e})",
            f"R{name}ckp {name}_ckp_s {name}_ckp 50",
            f"R{name}ckn {name}_ckn_s {name}_ckn 50",
            f"I{name}bias vdd {name}_ibias 20u",
            f"X{name}rx {name}_ckp {name}_ckn {name}_ibias {name}_rxp {name}_rxn {name}_vcm {name}_nbias vdd 0 cml_rx",
            f"C{name}rxp {name}_rxp 0 15f $ route to the injector and detector",
            f"C{name}rxn {name}_rxn 0 15f",
            *receiver_loads(name),
            f"X{name}ph2 {name}_s3p {name}_s3n {name}_ph2 {name}_en vdd 0 clkbuf",
            f"C{name}ph2 {name}_ph2 0 150f",
            f"C{name}en {name}_en 0 {TAP_LOAD}",
            instance_line(f"X{name}", "ipd", ports, nets),
            f"C{name}q {name}_q 0 15f $ pump input and route",
            f"C{name}qb {name}_qb 0 15f",
        ]

    def flip(self, table, ring_hz, vdd, first):
        """Blend lags (ps) at the first and last change of Q over the ramp, and Q's level at the start."""
        low, high, start, _ = self.flip_and_shift(table, ring_hz, vdd, first)
        return low, high, start

    def flip_and_shift(self, table, ring_hz, vdd, first):
        """The flip as above, and how far (ps) the measured lags lie from the ramp as it was set.

        The shift comes from the receiver, whose delay in the lock run set the
        ramp's start, so it serves to place a finer ramp on the same cell.
        """
        name = self.name
        view = {"time": table["time"], **{f"v({node})": table[f"v({name}_{node})"]
                                         for node in ("s1p", "s1n", "s2p", "s2n", "rxp", "rxn")}}
        blend, receiver = blend_edges(view)
        period = 1.0 / ring_hz
        # Skip the first two decisions, which the receiver and enable buffer make while they start
        blend = blend[blend > first + 2 * period]
        lags, levels, times = [], [], []
        for edge in blend[:self.periods]:
            nearest = np.searchsorted(receiver, edge)
            if not 0 < nearest < receiver.size:
                continue
            before, after = edge - receiver[nearest - 1], edge - receiver[nearest]
            lags.append(1e12 * (before if abs(before) < abs(after) else after))
            times.append(edge)
            # Read Q three quarters of a ring cycle on, because the enable from stage 3's buffer at ss
            # keeps the decision about 0.4 of a ring cycle after the blend's edge
            levels.append(np.interp(edge + 0.75 * period, table["time"], table[f"v({name}_q)"]) > vdd / 2)
        lags, q = np.array(lags), np.array(levels)
        if q.size < 4:
            raise MeasureError(f"latch {name}: too few decisions over the ramp")
        changes = np.flatnonzero(q[1:] != q[:-1])
        if changes.size == 0 or q[0] == q[-1]:
            raise MeasureError(f"latch {name}: Q does not settle to its other level over the ramp")
        found = [0.5 * (lags[index] + lags[index + 1]) for index in (changes[0], changes[-1])]
        shift = None
        if self.origin is not None:
            cycles = np.round((np.array(times) - self.origin) / (period - self.step_ps * 1e-12))
            shift = float(np.mean(lags - (self.start_ps - self.step_ps * cycles)))
        return min(found), max(found), int(q[0]), shift


def receiver_loads(prefix, top=TOP):
    """The receiver's other loads in the top level, copied onto one latch run's own receiver.

    The latch's flip moves with the receiver's edge, so its receiver carries
    the injector of stage 1 and every top-level block on RXP and RXN besides
    the ring and the detector, each with private copies of its other nets.
    """
    lines = [
        f"X{prefix}inj {prefix}_tail {prefix}_rxp {prefix}_x 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 "
        "pd=12.58 ps=12.58 $ copy of the ring's injector",
        f"V{prefix}tail {prefix}_tail 0 0.6 $ about the stage tail's level",
        f"X{prefix}isrc {prefix}_x vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        f"X{prefix}cinj {prefix}_x vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
    ]
    text = re.sub(r"\n\+", " ", Path(top).read_text())
    skip = {"cml_rx", "ring", "ipd"}
    copied = set()
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "xX":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if nets[-1].lower() in skip or not {"rxp", "rxn"} & {net.lower() for net in nets[:-1]}:
            continue
        rename = {"vdd": "vdd", "vss": "0", "nbias": f"{prefix}_nbias"}
        mapped = [rename.get(net.lower(), f"{prefix}_{net.lower()}") for net in nets[:-1]]
        copied.update(net for net in mapped if net.startswith(f"{prefix}_"))
        params = [word for word in words[1:] if "=" in word]
        lines.append(" ".join([f"X{prefix}{words[0][1:]}", *mapped, nets[-1], *params]))
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) >= 4 and words[0][0] in "cC" and f"{prefix}_{words[1].lower()}" in copied \
                and words[1].lower() not in ("rxp", "rxn"):
            lines.append(f"C{prefix}{words[0][1:]} {prefix}_{words[1].lower()} 0 {words[3]}")
    return lines


def tracking_cell(netlist):
    """The detector's port list and its number of TRIM inputs."""
    ports = subckt_ports(netlist, "ipd")
    bits = len([port for port in ports if port.startswith("TRIM")])
    if bits < 1:
        raise MeasureError("ipd has no trim inputs")
    return ports, bits


LATCH_FIRST = 4e-9


def latch_ramp_run(corner, folder, name, ramps, ring_hz, levels):
    """One deck of ipd copies, each on its own ramp; returns each ramp's flip and the CPU seconds."""
    ports, bits = tracking_cell(corner.netlist)
    periods = max(ramp.periods for ramp in ramps)
    stop = LATCH_FIRST + (periods + 4) / ring_hz
    lines = []
    for ramp in ramps:
        lines += ramp.lines(ports, bits, ring_hz, levels, corner.vdd, LATCH_FIRST)
    save = " ".join(f"v({ramp.name}_{node})" for ramp in ramps
                    for node in ("q", "s1p", "s1n", "s2p", "s2n", "rxp", "rxn"))
    step = 1.0 / (4.0 * ring_hz) / STEPS_PER_CYCLE
    deck = f"""* Alnyx model bench: detector latch {name} at {corner.name}
.include {corner.header}
.include {corner.netlist}
.option method=trap
Vdd vdd 0 {corner.vdd:g}
Vhi hi 0 {corner.vdd:g}
* VBN as the ring's replica bias held it in the lock run
Vvbn vbn 0 {levels["vbn_v"]:.5f}
{chr(10).join(lines)}
.control
save {save}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata {name}.txt {save}
quit
.endc
.end
"""
    cpu = run_deck(deck, folder, name, [f"{name}.txt"])
    table = read_table(Path(folder) / f"{name}.txt")
    return {ramp.name: ramp.flip_and_shift(table, ring_hz, corner.vdd, LATCH_FIRST) for ramp in ramps}, cpu


def latch_runs(corner, folder, ring_hz, levels, spread=32, span=190.0, coarse=6.0):
    """Flip at the mid trim code, trim step around it, aperture and Q's level for a late blend.

    The coarse span stays within a third of the input period either side,
    where the detector's sign has one zero.
    """
    _, bits = tracking_cell(corner.netlist)
    mid = 1 << (bits - 1)
    cpu = 0.0

    def simulate(name, ramps):
        nonlocal cpu
        flips, used = latch_ramp_run(corner, folder, name, ramps, ring_hz, levels)
        cpu += used
        return flips

    # Coarse ramps at the middle code and spread codes either side of it
    codes = (mid - spread, mid, mid + spread)
    periods = int(2 * span / coarse) + 2
    found = simulate("latch_coarse", [LatchRamp(f"c{code}", code, span, coarse, periods) for code in codes])
    levels_late = {level for _, _, level, _ in found.values()}
    if len(levels_late) != 1:
        raise MeasureError("the latch's Q for a late blend differs between trim codes")
    centres = {name: 0.5 * (low + high) for name, (low, high, _, _) in found.items()}
    step = (centres[f"c{mid + spread}"] - centres[f"c{mid - spread}"]) / (2 * spread)

    # Fine ramps both ways around the middle code's flip, set where the coarse ramp's lags fell
    fine_span, fine = coarse, 0.5
    periods = int(2 * fine_span / fine) + 2
    aim = centres[f"c{mid}"] - found[f"c{mid}"][3]
    fine_ramps = [LatchRamp("late", mid, aim + fine_span, fine, periods),
                  LatchRamp("early", mid, aim - fine_span, -fine, periods)]
    flips = simulate("latch_fine", fine_ramps)
    low = min(flips["late"][0], flips["early"][0])
    high = max(flips["late"][1], flips["early"][1])
    return {
        "flop_offset_ps": 0.5 * (low + high),
        "aperture_ps": max(0.5 * (high - low), fine),
        "trim_step_ps": step,
        "trim_bits": bits,
        "sample_late": levels_late.pop(),
        "resolution_ps": fine,
    }, cpu


# Parameter fit

def detail_points(survey_v):
    """VCTRL points of the detail runs: DETAIL_VCTRL, with a point within DETAIL_CLEARANCE of survey_v moved to DETAIL_SPARE."""
    points = tuple(DETAIL_SPARE if abs(v - survey_v) < DETAIL_CLEARANCE else v for v in DETAIL_VCTRL)
    if len(set(points)) < len(points) or any(abs(v - survey_v) < DETAIL_CLEARANCE for v in points):
        raise MeasureError(f"no five detail points lie {DETAIL_CLEARANCE * 1e3:g} mV clear of the survey at {survey_v:g} V")
    return tuple(sorted(points))


def band_table(survey, detail, survey_v=SURVEY_VCTRL):
    """Eight band curves on the detail points: measured bands as run, the others scaled from the nearest.

    survey holds every band's frequency at survey_v, and detail each measured band's at its own VCTRL points.
    """
    points = sorted({survey_v, *(v for values in detail.values() for v in values)})
    measured = {}
    for band, values in detail.items():
        values = dict(values)
        values[survey_v] = survey[band]
        measured[band] = [values.get(v) for v in points]
    curves = []
    for band in range(8):
        if survey[band] is None:
            raise MeasureError(f"band {band} does not oscillate at VCTRL {survey_v:g} V")
        if band in measured:
            curves.append(measured[band])
            continue
        nearest = min(measured, key=lambda known: (abs(known - band), known))
        shape = measured[nearest]
        scale = survey[band] / survey[nearest]
        curves.append([None if f is None else f * scale for f in shape])
    for band, curve in enumerate(curves):
        if curve[-1] is None:
            # A point where the ring stops may only end the curve
            last = max(index for index, f in enumerate(curve) if f is not None)
            curves[band] = [f if index <= last else None for index, f in enumerate(curve)]
    return points, curves


def fit_parameters(corner, survey, detail, hot, locks, pump, latch, carried, survey_v, preset_v):
    """Model parameters from the block runs at this corner, with every band surveyed at survey_v and the pump's preset at preset_v."""
    points, curves = band_table(survey, detail, survey_v)
    hot_band, hot_temp, hot_hz = hot
    slope = 100.0 * (hot_hz / survey[hot_band] - 1.0) / (hot_temp - corner.temp)
    fins = sorted(locks)
    fits = [locks[fin] for fin in fins]
    source = f"model bench at {corner.name}"
    run = {
        "summary": f"fitted by the model bench (alnyx/modelbench.py) from its block runs at {corner.name}, schematic",
        "band_hz": f"{source}: ring, receiver and eight loaded phase buffers with injection off (decks survey, detail)",
        "temp_slope_pct_per_k": f"{source}: band {hot_band} at {survey_v:.4f} V and {hot_temp:g} C (deck detail)",
        "eta": f"{source}: Adler fit of the injection phase at two held detunes (decks lock_*)",
        "inj_shift_pct": f"{source}: mean ring frequency pulled {100 * FAR_DETUNE:g}% either side, against injection off (decks lock_*)",
        "ring_offset_ps": f"{source}: lag of the stage 1 and 2 blend on the receiver's falling crossing, at the lock centre (decks lock_*)",
        "ring_slope_ps_per_pct": f"{source}: the same lag against detune (decks lock_*)",
        "presence_phase_deg": f"{source}: PH4 tap edge against the replica buffer's output (decks lock_*)",
        "flop_offset_ps": f"{source}: ipd with its own receiver and the lock run's stage waveforms through 100 ohm, mid trim code (decks latch_*)",
        "trim_step_ps": f"{source}: flip at trim codes 32 either side of the middle (deck latch_coarse)",
        "aperture_ps": f"{source}: half the blend lag band in which Q chatters on fine ramps both ways (deck latch_fine)",
        "sample_late": f"{source}: Q for a late blend (deck latch_coarse)",
        "pump_up_a": f"{source}: packets on the filter with the sampler decision as wired in the top level (deck pump)",
        "pump_dn_a": f"{source}: the same, other decision (deck pump)",
        "pump_sign": f"{source}: VCTRL direction for Q high (deck pump)",
        "fdir_sign": f"{source}: VCTRL direction for FDIR high with FORCE (deck pump)" if pump["fdir_sign"]
        else "assumption: the pump has no FORCE input, so FDIR high is taken to drive VCTRL up as the logic intends",
        "hold_drift_v_per_s": f"{source}: VCTRL drift with HOLD set, ICP code 1 (deck pump)",
        "cf_f": "circuits/charge_pump.spice filter with the ring's 200 fF on VCTRL, the capacitance the pump currents are referred to",
        "rx_out_v": carried["run"]["rx_out_v"],
        "vctrl_preset": f"{source}: VCTRL held by the pump with PRESET from a start at VDD, as after power-up (deck preset)",
        "absent_level": carried["run"]["absent_level"],
    }
    data = {
        "corner": corner.name,
        "run": run,
        "vdd": corner.vdd,
        "temp_c": corner.temp,
        "m": 4,
        "n": 4,
        "fin_hz": fins,
        "eta": [model.efficiency_for(2.0 * fit["half"]) for fit in fits],
        "rx_vin_pp": carried["rx_vin_pp"],
        "rx_out_v": carried["rx_out_v"],
        "inj_shift_pct": [100.0 * fit["shift"] for fit in fits],
        "band_vctrl": points,
        "band_hz": curves,
        "temp_slope_pct_per_k": slope,
        "ring_offset_ps": [fit["ring_offset_ps"] for fit in fits],
        "ring_slope_ps_per_pct": [fit["ring_slope_ps_per_pct"] for fit in fits],
        "flop_offset_ps": latch["flop_offset_ps"],
        "trim_step_ps": latch["trim_step_ps"],
        "trim_bits": latch["trim_bits"],
        "aperture_ps": latch["aperture_ps"],
        "pump_up_a": pump["up_a"],
        "pump_dn_a": pump["dn_a"],
        "cf_f": PUMP_CF,
        "hold_drift_v_per_s": pump["drift_v_per_s"][1],
        "vctrl_preset": preset_v,
        "vctrl_min": 0.0,
        "vctrl_max": corner.vdd,
        "presence_phase_deg": [fit["presence_phase_deg"] for fit in fits],
        "absent_level": carried["absent_level"],
        "sample_late": latch["sample_late"],
        "pump_sign": pump["sample_sign"][1],
        "fdir_sign": pump["fdir_sign"][1] if pump["fdir_sign"] else 1,
        "assumed": ["rx_out_v (carried from the recorded receiver bench)", "absent_level"]
        + ([] if pump["fdir_sign"] else ["fdir_sign"]),
    }
    data = {key: plain(value) for key, value in data.items()}
    return model.Parameters.from_dict(data)


def plain(value):
    """JSON-ready copy with numpy numbers turned into Python ones."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, np.integer):
        return int(value)
    if isinstance(value, np.floating):
        return float(value)
    return value


# Loop figures from the fitted model

SIDES = (0.003, -0.003)
NOISE_BANDWIDTH = 2e6
START_PHASES = tuple(range(0, 360, 45))


def detector_noise_ps(aperture_ps, estimate):
    """Random jitter at the detector's decision, in ps rms.

    The detector compares the ring's stages with the receiver's edge, so it
    sees the ring's own jitter and the receiver's edge jitter, which the
    injection follows only below its corner. No phase buffer lies in its path.
    """
    receiver_ps = estimate.details["receiver_edge_jitter_s"] * 1e12
    ring_ps = math.hypot(estimate.parts_ps["ring_thermal"], estimate.parts_ps["ring_flicker"])
    values = (aperture_ps, receiver_ps, ring_ps)
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise MeasureError(f"no detector noise from aperture, receiver and ring jitter of {values} ps")
    return math.sqrt(sum(value * value for value in values))


def calibrations(params, fins, sampler_noise_ps):
    """Calibration at each input frequency, with the sampler noise given for it."""
    results = {}
    for fin in fins:
        calibration = model.calibrate(params, fin, sampler_noise_ps=sampler_noise_ps[fin])
        if calibration.cal_fail:
            say(f"{fin / 1e9:g} GHz: calibration failed: {calibration.reason}")
        else:
            say(f"{fin / 1e9:g} GHz: band {calibration.band}, VCTRL {calibration.vctrl_centre:.4f} V, trim "
                f"{calibration.trim}, {calibration.edges_packets} packets between the lock edges, closing count "
                f"{calibration.asym_counts:+d}")
        results[fin] = calibration
    return results


def tracking_bandwidth(calibration, seeds=(5, 6)):
    """-3 dB frequency of the modulation transfer, each point the mean of two noise seeds."""
    def gain_at(hz):
        return float(np.mean([model.modulation_gain(calibration, hz, seed=seed) for seed in seeds]))

    return model.bandwidth_3db(gain_at)


def tracking_lock(calibration, run_s=6e-6):
    """Worst time from hand-over to tracking lock over both start sides and every start phase.

    Each start is timed over run_s and must then hold lock to the end of
    model.tracking_span(). A start that never settles gives run_s, which is
    then a lower bound, and is reported as such.
    """
    hold_s = model.tracking_span(calibration)
    times = [model.track_lock_time(calibration, side, phase, run_s=run_s, hold_s=hold_s)
             for side in SIDES for phase in START_PHASES]
    worst = model.worst(times)
    if math.isinf(worst):
        unsettled = sum(math.isinf(t) for t in times)
        say(f"{calibration.plant.fin_hz / 1e9:g} GHz: {unsettled} of {len(times)} starts do not reach tracking "
            f"lock within {run_s * 1e6:g} us or do not hold it to {hold_s * 1e6:.3g} us, so the lock time "
            f"is given as {run_s * 1e6:g} us, a lower bound")
        return run_s, False
    return worst, True


def phase_step_run(corner, folder, fin, band, vctrl, step_deg=45.0, acquire_cycles=40, before_cycles=16,
                   after_s=160e-9):
    """Output phase (input degrees) of the transistor ring after a step of the input phase.

    The ring, its receiver and the eight loaded phase buffers run at the held
    VCTRL that centres the ring. The input phase advances by step_deg at the
    step, so the injection phase jumps by the same amount and relaxes back.
    The pump stays held, because it moves the ring by about 0.01% of its
    frequency a packet and two injection time constants hold only a few packets.
    """
    ring_hz = fin / 4
    start = (acquire_cycles + before_cycles) / ring_hz
    stop = start + after_s
    half = VIN_PP / 2
    jump = math.radians(step_deg)
    phase = f"6.283185307179586*{fin:.9e}*time + {jump:.9f}*u(time - {start:.6e})"
    stimulus = (f"Bckp ckp_src 0 V = 0.9 + {half:g}*sin({phase})\n"
                f"Bckn ckn_src 0 V = 0.9 - {half:g}*sin({phase})\n"
                "Rckp ckp_src ckp 50\nRckn ckn_src ckn 50")
    step = 1.0 / fin / STEPS_PER_CYCLE
    name = f"step_{fin / 1e9:.1f}".replace(".", "p")
    stages = [(f"v(s{k}p)", f"v(s{k}n)") for k in range(1, 5)]
    save = " ".join(["v(ckp)", "v(ckn)", *(node for pair in stages for node in pair)])
    controls = "\n".join([band_levels(corner, band), f"alter @vvctrl[pwl] = [ 0 {vctrl:.6f} 1 {vctrl:.6f} ]",
                          f"save {save}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {name}.txt {save}"])
    inj_en = f"Vinj_en inj_en_s 0 {corner.vdd:g}\nRinj_en inj_en_s inj_en 1k"
    deck = ring_deck(corner, f"phase step at {fin / 1e9:g} GHz", stimulus, controls, inj_en=inj_en)
    cpu = run_deck(deck, folder, name, [f"{name}.txt"])

    # Sample the phase at both crossings of every stage, eight times a ring cycle,
    # because the wide ranges settle within two ring cycles. Each crossing keeps
    # its own level before the step, since the stages are not exactly 45 degrees apart.
    table = read_table(Path(folder) / f"{name}.txt")
    t = table["time"]
    inputs = crossings(t, table["v(ckp)"] - table["v(ckn)"], 0.0, hysteresis=0.02)

    # Skip the input periods that the step shortens: the one that holds it, and the
    # next, which starts at a crossing that the jump itself can make
    blind = (inputs[inputs <= start][-1], inputs[inputs > start][1])
    sampled_times, responses = [], []
    for plus, minus in stages:
        for direction in ("rise", "fall"):
            edges = crossings(t, table[plus] - table[minus], 0.0, direction, hysteresis=0.05)
            times, phases = edge_phase_degrees(inputs, edges)
            baseline = (times > acquire_cycles / ring_hz) & (times <= blind[0])
            if baseline.sum() < 8:
                raise MeasureError(f"{name}: too few {plus} edges before the step")
            reference = circular_mean_degrees(phases[baseline])
            spread = np.ptp(wrap_degrees(phases[baseline] - reference))
            if plus == "v(s1p)" and spread > 3.0:
                raise MeasureError(f"{name}: the ring is not locked before the step ({spread:.1f} deg of spread)")
            keep = (times > acquire_cycles / ring_hz) & ((times < blind[0]) | (times > blind[1]))
            stepped = np.where(times[keep] > start, step_deg, 0.0)
            sampled_times.append(times[keep] - start)
            responses.append(stepped - wrap_degrees(phases[keep] - reference))
    order = np.argsort(np.concatenate(sampled_times))
    return np.concatenate(sampled_times)[order], np.concatenate(responses)[order], cpu


def centred_calibration(params, fin):
    """The model's calibration at fin, which must succeed."""
    calibration = model.calibrate(params, fin, sampler_noise_ps=params.aperture_ps)
    if calibration.cal_fail:
        raise MeasureError(f"the model's calibration failed at {fin / 1e9:g} GHz: {calibration.reason}")
    return calibration


def phase_step_agreement(calibration, transistor_times, transistor_phases, step_deg=45.0):
    """Model response to the same step at its calibrated centre with the pump held, and the rms difference in %.

    The pump is held on both sides so that both rings stay at the centre of
    the lock range that the calibration found. Tracking first would move the
    model to its detector's settling point, which at ff lies far from it.
    """
    times, phases = model.phase_step_response(calibration, step_deg=step_deg, hold=True)
    return model.agreement_pct(times, phases, transistor_times, transistor_phases)


def label(fin):
    return f"{fin / 1e9:.1f}".replace(".", "p")


# Whole bench

# Whole bench

def fit_corner(corner, folder, fins=FINS):
    """Measure the blocks at the corner and fit the model's parameters to them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice_cpu = 0.0
    say(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C")
    carried = json.loads((ROOT / "tests" / "cases" / f"model_{corner.name}.json").read_text()) \
        if (ROOT / "tests" / "cases" / f"model_{corner.name}.json").is_file() else None
    if carried is None:
        raise BenchError(f"no recorded receiver table for corner {corner.name}")

    # Survey the bands at the pump's preset, where the logic's band search counts them
    preset_v, cpu = preset_run(corner, folder)
    spice_cpu += cpu
    say(f"pump preset from VDD: {preset_v:.4f} V, {cpu:.1f} s CPU")
    survey_v = round(preset_v, 4)
    (survey,), cpu = free_runs(corner, folder, "survey", [(None, [(band, survey_v) for band in range(8)])])
    spice_cpu += cpu
    say(f"survey: {cpu:.1f} s CPU")
    say("bands at %.4f V (MHz): %s" % (survey_v, ", ".join("-" if f is None else f"{f / 1e6:.1f}" for f in survey)))
    if any(f is None for f in survey):
        raise MeasureError("a band does not oscillate at the preset")
    chosen = {}
    for fin in fins:
        chosen[fin] = min(range(8), key=lambda band: abs(survey[band] - fin / 4))

    # Run the chosen bands over VCTRL, and the higher frequency's band again hotter or colder
    bands = sorted(set(chosen.values()))
    hot_band = chosen[max(fins)]
    shift = TEMP_STEP if corner.temp < 100 else -TEMP_STEP
    detail_v = detail_points(survey_v)
    groups = [(None, [(band, vctrl) for vctrl in detail_v]) for band in bands]
    groups.append((corner.temp + shift, [(hot_band, survey_v)]))
    values, cpu = free_runs(corner, folder, "detail", groups)
    spice_cpu += cpu
    say(f"detail: {cpu:.1f} s CPU")
    detail = {band: dict(zip(detail_v, group)) for band, group in zip(bands, values[:-1])}
    if values[-1][0] is None:
        raise MeasureError(f"band {hot_band} stops at {corner.temp + shift:g} C")
    hot = (hot_band, corner.temp + shift, values[-1][0])
    for band in bands:
        say(f"band {band} over VCTRL {detail_v} V (MHz): "
            + ", ".join("stopped" if detail[band][v] is None else f"{detail[band][v] / 1e6:.1f}" for v in detail_v))
    say(f"band {hot_band} at {hot[1]:g} C: {hot[2] / 1e6:.2f} MHz")
    points_v, curves = band_table(survey, detail, survey_v)

    # Lock runs at a held VCTRL for each input frequency
    locks = {}
    for fin in fins:
        band = chosen[fin]
        fit, vctrl, cpu = lock_fit(corner, folder, fin, band, model.BandCurve(points_v, curves[band]))
        spice_cpu += cpu
        say(f"lock run at {fin / 1e9:g} GHz: {cpu:.1f} s CPU")
        say(f"{fin / 1e9:g} GHz, band {band} at {vctrl:.4f} V: injection shift {100 * fit['shift']:+.3f}%, "
            f"lock range {200 * fit['half']:.2f}% (Adler fit), blend lag {fit['ring_offset_ps']:+.2f} ps on the "
            f"receiver at the centre and {fit['ring_slope_ps_per_pct']:+.2f} ps/%, "
            f"presence phase {fit['presence_phase_deg']:.0f} deg")
        fit["band"], fit["vctrl"] = band, vctrl
        locks[fin] = fit

    # Pump and detector latch at the higher input frequency's ring rate
    ring_hz = max(fins) / 4
    pump, cpu = pump_run(corner, folder, ring_hz, locks[max(fins)]["vctrl"])
    spice_cpu += cpu
    say(f"pump: {cpu:.1f} s CPU")
    say("pump up/down by ICP code (nA): " + ", ".join(
        f"{up * 1e9:.1f}/{down * 1e9:.1f}" for up, down in zip(pump["up_a"], pump["dn_a"]))
        + f"; Q high moves VCTRL {'up' if pump['sample_sign'][1] > 0 else 'down'}")
    levels = locks[max(fins)]["levels"]
    latch, cpu = latch_runs(corner, folder, ring_hz, levels)
    spice_cpu += cpu
    say(f"latch: {cpu:.1f} s CPU")
    say(f"latch: flip at a blend lag of {latch['flop_offset_ps']:+.2f} ps at the mid code, trim step "
        f"{latch['trim_step_ps']:+.3f} ps, aperture {latch['aperture_ps']:.2f} ps, Q for a late blend "
        f"{latch['sample_late']} (stage common {levels['common_v']:.3f} V, amplitude {levels['amplitude_v']:.3f} V, "
        f"VBN {levels['vbn_v']:.3f} V, receiver delay {levels['receiver_delay_s'] * 1e12:.1f} ps)")

    # Fit the model and keep its parameters
    params = fit_parameters(corner, survey, detail, hot, locks, pump, latch, carried, survey_v, preset_v)
    params.save(folder / f"model_{corner.name}.json")
    say(f"parameters written to {folder / f'model_{corner.name}.json'}")
    return params, locks, spice_cpu


def run(corner, folder, fins=FINS):
    """Measure the blocks at the corner, fit the model and return its figures."""
    folder = Path(folder)
    own_start = resource.getrusage(resource.RUSAGE_SELF)
    params, locks, spice_cpu = fit_corner(corner, folder, fins)

    figures = {
        "inj_shift_pct_1p6": 100 * locks[max(fins)]["shift"],
        "lock_width_pct_1p2": 200 * locks[min(fins)]["half"],
        "lock_width_pct_1p6": 200 * locks[max(fins)]["half"],
        "eta_1p2": params.eta[0],
        "eta_1p6": params.eta[-1],
        "ring_offset_ps_1p6": params.ring_offset_ps[-1],
        "ring_slope_ps_per_pct_1p6": params.ring_slope_ps_per_pct[-1],
        "flop_offset_ps": params.flop_offset_ps,
        "trim_step_ps": params.trim_step_ps,
        "aperture_ps": params.aperture_ps,
        "pump_code1_up_na": params.pump_up_a[1] * 1e9,
        "pump_code1_dn_na": params.pump_dn_a[1] * 1e9,
        "temp_slope_pct_per_k": params.temp_slope_pct_per_k,
    }
    # Check the asymmetry's direction on the transistors at the higher input frequency
    top = max(fins)
    held, cpu = edge_check(corner, folder, top, locks[top]["band"], locks[top]["vctrl"],
                           locks[top]["free_hz"], locks[top]["half"])
    spice_cpu += cpu
    say(f"asymmetry check: {cpu:.1f} s CPU")
    direction = transistor_direction(held)
    shift = params.at("inj_shift_pct", top)
    say(f"{top / 1e9:g} GHz: input {100 * locks[top]['half']:.2f}% below 4 f_free "
        f"{'holds' if held['below'] else 'slips'}, {100 * locks[top]['half']:.2f}% above "
        f"{'holds' if held['above'] else 'slips'}; the model puts the centre {shift:+.3f}% off")
    figures["asymmetry_direction"] = direction
    figures["asymmetry_match"] = model.asymmetry_match(shift, direction)

    # Estimate the noise sources
    missing = []
    sampler_noise = {}
    estimates = {}
    for fin in fins:
        half_lock = locks[fin]["half"] * fin
        band = locks[fin]["band"]
        curve = model.BandCurve(params.band_vctrl, params.band_hz[band])
        free_vctrl = curve.solve(fin / 4)
        operating = None if free_vctrl is None else (band, free_vctrl, curve.gain(free_vctrl))
        try:
            estimate = noise.estimate(corner, folder, fin, half_lock, NOISE_BANDWIDTH, band=band, operating=operating,
                                      say=lambda text: say(f"  noise: {text}"))
        except noise.NoiseError as error:
            say(f"{fin / 1e9:g} GHz: the noise estimate failed in band {band} ({error}), "
                "so it runs again in the band that its own search picks")
            estimate = noise.estimate(corner, folder, fin, half_lock, NOISE_BANDWIDTH,
                                      say=lambda text: say(f"  noise: {text}"))
        spice_cpu += estimate.cpu_s
        say(f"noise estimate at {fin / 1e9:g} GHz: {estimate.cpu_s:.1f} s CPU")
        estimates[fin] = estimate
        sampler_noise[fin] = detector_noise_ps(params.aperture_ps, estimate)
        figures[f"sampler_noise_ps_{label(fin)}"] = sampler_noise[fin]
        say(f"{fin / 1e9:g} GHz: at the detector {sampler_noise[fin]:.3f} ps rms from its aperture, the receiver's "
            "edge jitter and the ring's own jitter (estimate)")

    # Calibrate and track with the sampler's noise
    model_start = cpu_seconds()
    final = calibrations(params, fins, sampler_noise)
    locks_us, bandwidths, rj = [], [], {}
    for fin, calibration in final.items():
        figures[f"band_{label(fin)}"] = calibration.band
        figures[f"trim_{label(fin)}"] = calibration.trim
        figures[f"edges_packets_{label(fin)}"] = calibration.edges_packets
        figures[f"asym_counts_{label(fin)}"] = calibration.asym_counts
        figures[f"cal_fail_{label(fin)}"] = int(calibration.cal_fail)
        if calibration.cal_fail:
            missing.append(f"calibration failed at {fin / 1e9:g} GHz with the sampler noise")
            continue
        lock_time, settled = tracking_lock(calibration)
        figures[f"track_lock_us_{label(fin)}"] = lock_time * 1e6
        locks_us.append(lock_time)
        if not settled:
            say(f"{fin / 1e9:g} GHz: the loop does not track, so it has no tracking bandwidth and no random jitter")
            continue
        bandwidth = tracking_bandwidth(calibration)
        say(f"{fin / 1e9:g} GHz: tracking lock {lock_time * 1e6:.3f} us after hand-over, "
            f"tracking bandwidth {bandwidth / 1e6:.3f} MHz")
        figures[f"track_bw_mhz_{label(fin)}"] = bandwidth / 1e6
        bandwidths.append(bandwidth)

        # Suppress the VCTRL noise by this bandwidth and add the dither that the sampler noise drives
        sources = estimates[fin].with_tracking_bandwidth(bandwidth)
        sources.write(folder / f"noise_{corner.name}_{fin / 1e6:.0f}mhz")
        times, psi = model.tracking_record(calibration)
        dither = noise.wander_jitter(times, psi, fin) * 1e12
        rj[fin] = math.hypot(sources.rj_ps, dither)
        figures[f"rj_sources_ps_{label(fin)}"] = sources.rj_ps
        figures[f"dither_ps_{label(fin)}"] = dither
        figures[f"rj_ps_{label(fin)}"] = rj[fin]
        say(f"{fin / 1e9:g} GHz: added random jitter {rj[fin]:.3f} ps rms (estimate), of which the noise sources "
            "give " + ", ".join(f"{name} {value:.3f}" for name, value in sources.parts_ps.items())
            + f" and the tracking dither over {times[-1] * 1e6:.0f} us gives {dither:.3f}")
    say(f"calibration and tracking: {cpu_seconds() - model_start:.1f} s CPU")
    if len(locks_us) == len(fins):
        figures["track_lock_us"] = model.worst(locks_us) * 1e6
    if len(bandwidths) == len(fins):
        figures["track_bw_mhz"] = model.worst(bandwidths) / 1e6
    if len(rj) == len(fins):
        figures["rj_ps"] = model.worst(rj.values())
    figures["missing"] = missing
    own_end = resource.getrusage(resource.RUSAGE_SELF)
    own = (own_end.ru_utime - own_start.ru_utime) + (own_end.ru_stime - own_start.ru_stime)
    figures["spice_cpu_s"] = spice_cpu
    figures["cpu_s"] = spice_cpu + own
    return figures
