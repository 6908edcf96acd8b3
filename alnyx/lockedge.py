"""Lock edges, injection phase and sampler states on the reduced deck."""

import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from alnyx.measure import MeasureError, circular_mean_degrees, crossings, edge_phase_degrees, wrap_degrees
from alnyx.spice import Corner, SimulationError, write_spiceinit
from alnyx.waves import read_table

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "alnyx.spice"
STEPS_PER_CYCLE = 50
EDGE = 1e-9
VCTRL_MID = 0.85
GAIN_GUESS = 1e9

# Pin loads of the blocks that the reduced deck leaves out
DROPPED = {
    "div8": {0: ("5f", "divider clock pin")},
    "charge_pump": {0: ("3f", "pump UP switch gates and route"), 1: ("3f", "pump DN switch gates and route")},
}
SAMPLER_PINS = {
    0: ("2.8f", "sampler CKA pin, from the sampler testbench at tt"),
    1: ("7.5f", "sampler CKB pin, from the sampler testbench at tt"),
    2: ("3.4f", "sampler DIN pin, from the sampler testbench at tt"),
}
PRESENCE_PINS = {
    "cml_div2": {0: ("4.9f", "presence divider CKP pin, from a pin charge run at tt"),
                 1: ("4.9f", "presence divider CKN pin, from a pin charge run at tt")},
    "tspc_chain": {},
    "slip_sampler": {0: ("7.5f", "slip sampler CLK pins, from a pin charge run at tt")},
}
LOGIC_LOAD = "5f"
OUTPUT = re.compile(r"PH\d|SAMPLE|PRESCK|SLIP[AB][01]|DIV", re.I)


def say(text):
    print(f"lockedge: {text}", flush=True)


# Netlist parsing

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(text, name):
    """Port list of subcircuit name in a netlist's text."""
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            return [port for port in fields[2:] if "=" not in port]
    raise MeasureError(f"no .subckt {name} in the netlist")


def trim_pins(text):
    """The bbpd trim pins, least significant first."""
    pins = [port for port in subckt_ports(text, "bbpd") if re.fullmatch(r"TRIM\d+", port, re.I)]
    if not pins:
        raise MeasureError("bbpd has no TRIM pins")
    numbers = sorted(int(pin[4:]) for pin in pins)
    if numbers != list(range(len(numbers))):
        raise MeasureError(f"bbpd trim pins are not TRIM0..TRIM{len(numbers) - 1}: {pins}")
    return [f"TRIM{number}" for number in numbers]


def subckt_body(text, name):
    """Ports and element lines of subcircuit name."""
    lines = logical_lines(text)
    for start, line in enumerate(lines):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            break
    else:
        raise MeasureError(f"no .subckt {name} in the netlist")
    body = []
    for line in lines[start + 1:]:
        if line.split()[0].lower() == ".ends":
            return subckt_ports(text, name), body
        body.append(line)
    raise MeasureError(f".subckt {name} has no .ends")


def reduced_top(text, samplers=True):
    """The top level's body with the pump and divider removed, as top-level lines.

    The removed blocks' input pins are replaced by their estimated gate and
    route load. With samplers False the sampling flops go too, leaving their
    clock and data pin capacitance, for runs that watch the ring alone. With
    samplers "track" only the tracking flop (the one driving SAMPLE) stays,
    and with "presence" only the presence divider and slip samplers stay. Capacitors left on a net that nothing else drives are dropped, since
    such a net has no DC path. Returns the top's ports, the lines and the
    nets still in use.
    """
    ports, body = subckt_body(text, "alnyx")
    if samplers not in (True, False, "track", "presence"):
        raise MeasureError(f"unknown sampler setting {samplers!r}")
    dropped = dict(DROPPED)
    if not samplers:
        dropped["bbpd"] = SAMPLER_PINS
    if samplers not in (True, "presence"):
        dropped.update(PRESENCE_PINS)
    kept = []
    loads = []
    for line in body:
        fields = line.split()
        if fields[0][0].upper() == "X":
            nets = [field for field in fields[1:] if "=" not in field]
            model = nets[-1].lower()
            tracking = "sample" in {net.lower() for net in nets[:-1]}
            if model == "bbpd" and (samplers == "track" and not tracking or samplers == "presence" and tracking):
                for pin, (value, reason) in SAMPLER_PINS.items():
                    loads.append(["C", fields[1 + pin], "VSS", value, "$", reason])
                continue
            if model in dropped:
                for pin, (value, reason) in dropped[model].items():
                    loads.append(["C", fields[1 + pin], "VSS", value, "$", reason])
                continue
        kept.append(fields)

    # Drop capacitors on nets that no other element reaches
    live = {"vss", "vdd", "0"} | {port.lower() for port in ports if not OUTPUT.fullmatch(port)}
    for fields in kept:
        if fields[0][0].upper() != "C":
            live |= {net.lower() for net in element_nets(fields)}
    lines = []
    for fields in kept + loads:
        if fields[0][0].upper() == "C" and not all(net.lower() in live for net in fields[1:3]):
            continue
        lines.append(fields)
    for number, fields in enumerate(lines):
        if fields[0] == "C":
            fields[0] = f"Cpin{number}"
    return ports, [" ".join(fields) for fields in lines], live


def element_nets(fields):
    kind = fields[0][0].upper()
    if kind == "X":
        return [field for field in fields[1:] if "=" not in field][:-1]
    if kind in "RCLVI":
        return fields[1:3]
    if kind == "M":
        return fields[1:5]
    return []


# Deck

@dataclass
class Plateau:
    """One held setting of the staircase: VCTRL, injection and trim code."""
    vctrl: float
    length: float
    inject: bool = True
    trim: int = None
    band: int = None
    ramp: float = EDGE


@dataclass
class Setup:
    corner: Corner
    netlist: Path
    folder: Path
    fin: float
    vin_pp: float = 0.2
    band: int = 0
    temp: float = None
    top: Path = TOP
    cpu: float = 0.0
    runs: int = 0
    pins: list = field(default_factory=list)

    def __post_init__(self):
        self.folder = Path(self.folder)
        self.pins = trim_pins(Path(self.netlist).read_text())

    @property
    def cycle(self):
        """One ring period at lock."""
        return 4.0 / self.fin

    @property
    def mid_code(self):
        return 1 << (len(self.pins) - 1)


def schedule(plateaus, start):
    """Start and stop times of each plateau's hold, and the end of the staircase.

    Each plateau after the first is reached by a ramp of its own length.
    """
    spans = []
    now = start
    for number, plateau in enumerate(plateaus):
        if number:
            now += plateau.ramp
        spans.append((now, now + plateau.length))
        now += plateau.length
    return spans, now


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def staircase(values, spans, ramp=None):
    """PWL points that hold values[k] over spans[k] and ramp between them.

    The ramp fills the gap between spans unless a shorter ramp is given.
    """
    points = [(0.0, values[0])]
    for value, (begin, end) in zip(values, spans):
        if points[-1][1] != value:
            gap = begin - points[-1][0]
            rise = gap if ramp is None else min(ramp, gap)
            points.append((begin - rise, points[-1][1]))
        points.append((begin, value))
        points.append((end, value))
    return points


def header_at(header, temp, folder):
    """A copy of a corner header in folder with its .temp line set to temp.

    An .option temp after the header does not override the header's own
    .temp, so the line itself is replaced. The header must hold exactly one.
    """
    lines = Path(header).read_text().splitlines()
    found = [number for number, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise MeasureError(f"{header}: expected one .temp line, found {len(found)}")
    lines[found[0]] = f".temp {temp:g}"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder.resolve() / f"header_{temp:g}.spice"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def build_deck(setup, plateaus, output, save, start=10e-9, delay=0.0, samplers=True):
    """The reduced deck running a staircase of held plateaus after start."""
    corner = setup.corner
    vdd = corner.vdd
    ports, lines, live = reduced_top(Path(setup.top).read_text(), samplers=samplers)
    spans, stop = schedule(plateaus, start)

    # Hold the first setting through the start, so the ring starts in it
    vctrl = staircase([p.vctrl for p in plateaus], spans)
    vctrl[0] = (0.0, plateaus[0].vctrl)
    inject = staircase([vdd if p.inject else 0.0 for p in plateaus], spans, ramp=EDGE)
    codes = [setup.mid_code if p.trim is None else p.trim for p in plateaus]
    for code in codes:
        if not 0 <= code < 2 * setup.mid_code:
            raise MeasureError(f"trim code {code} outside {len(setup.pins)} bits")

    sources = [f"Vinj_en INJ_EN 0 {pwl(inject)}"]
    bands = [setup.band if p.band is None else p.band for p in plateaus]
    for bit in range(3):
        levels = [vdd * (band >> bit & 1) for band in bands]
        sources.append(f"Vband{bit} BAND{bit} 0 {pwl(staircase(levels, spans, ramp=100e-12))}")
    top_trims = [port for port in ports if re.fullmatch(r"TRIM\d+", port, re.I)]
    if len(top_trims) != len(setup.pins):
        raise MeasureError(f"the top has {len(top_trims)} trim pins and bbpd has {len(setup.pins)}")
    for bit, pin in enumerate(setup.pins):
        levels = [vdd * (code >> bit & 1) for code in codes]
        sources.append(f"Vtrim{bit} {pin} 0 {pwl(staircase(levels, spans, ramp=50e-12))}")

    # Loads of the outputs that leave the block
    loads = []
    for port in ports:
        if port.lower() not in live:
            continue
        if re.fullmatch(r"PH\d", port, re.I):
            loads.append(f"Cload_{port} {port} 0 150f")
        elif OUTPUT.fullmatch(port):
            loads.append(f"Cload_{port} {port} 0 {LOGIC_LOAD}")

    header = corner.header
    temp = ""
    if setup.temp is not None:
        header = header_at(corner.header, setup.temp, setup.folder)
        temp = f"""* Read the temperature back from a resistor with a known tempco
Vthermometer thermometer 0 1
Rthermometer thermometer 0 {THERMOMETER_OHMS:g} tc1={THERMOMETER_TC:g}
"""
    period = 1.0 / setup.fin
    step = period / STEPS_PER_CYCLE
    vectors = " ".join(save)
    body = "\n".join(lines)
    return f"""* Alnyx lock-edge bench at {corner.name}
.include {header}
.include {setup.netlist}
{temp}.option method=trap

* supply, bias and ground
Vdd VDD 0 {vdd:g}
Vss VSS 0 0
Ibias VDD IBIAS 20u

* Drive the forwarded clock as a sine through 50 ohm a leg, {setup.vin_pp * 1e3:g} mVpp differential.
Vckp ckp_src 0 sin(0.9 {setup.vin_pp / 2:g} {setup.fin:.9e} {delay:.6e})
Vckn ckn_src 0 sin(0.9 {-setup.vin_pp / 2:g} {setup.fin:.9e} {delay:.6e})
Rckp ckp_src CKP 50
Rckn ckn_src CKN 50

* VCTRL held by the bench, injection and trim codes as register levels
Vvctrl vctrl 0 {pwl(vctrl)}
{chr(10).join(sources)}

* the top level less the pump and divider
{body}

* output loads
{chr(10).join(loads)}

* kick the ring
.ic v(s1p)={vdd:g} v(s1n)={plateaus[0].vctrl:.4f}

.control
save {vectors}
tran {step:.6e} {stop:.6e} 0 {step:.6e}
wrdata {output} {vectors}
quit
.endc
.end
""", spans, stop


# Runs

THERMOMETER = "i(vthermometer)"
THERMOMETER_OHMS = 1e3
THERMOMETER_TC = 1e-3
NOMINAL = 27.0


def thermometer_celsius(current):
    """Temperature from the bench thermometer's current (1 V across its resistor)."""
    resistance = 1.0 / abs(current)
    return NOMINAL + (resistance / THERMOMETER_OHMS - 1.0) / THERMOMETER_TC


RING = ("v(s1p)", "v(s1n)")
INPUT = ("v(ckp)", "v(ckn)")


@dataclass
class Job:
    name: str
    plateaus: list
    save: list
    start: float = 10e-9
    samplers: bool = True
    spans: list = None
    table: dict = None


SLOTS = threading.BoundedSemaphore(2)
TALLY = threading.Lock()


def run_job(setup, job):
    """Run one job's staircase and read its waveforms into job.table.

    Its CPU seconds are added to setup.cpu. A failed run, an error line or a
    short waveform raises SimulationError.
    """
    folder = setup.folder
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    output = f"{job.name}.txt"
    save = list(job.save) + ([THERMOMETER] if setup.temp is not None else [])
    text, job.spans, stop = build_deck(setup, job.plateaus, output, save, start=job.start, samplers=job.samplers)
    (folder / f"{job.name}.sp").write_text(text)
    (folder / output).unlink(missing_ok=True)
    with SLOTS, open(folder / f"{job.name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{job.name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with TALLY:
        setup.cpu += cpu
        setup.runs += 1
    check_run(folder, job, process.returncode, stop, save)
    if setup.temp is not None:
        measured = thermometer_celsius(job.table[THERMOMETER][-1])
        if abs(measured - setup.temp) > 0.5:
            raise SimulationError(f"{job.name}: the run is at {measured:.1f} C, not {setup.temp:g} C")
    say(f"{job.name}: {len(job.plateaus)} plateaus, {stop * 1e9:.0f} ns, {cpu:.1f} s CPU")
    return job


def run_jobs(setup, jobs):
    """Run jobs side by side, two at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda job: run_job(setup, job), jobs))


def both(first, second):
    """Call two searches side by side and return both results."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        one = pool.submit(first)
        two = pool.submit(second)
        return one.result(), two.result()


def check_run(folder, job, code, stop, save):
    log = folder / f"{job.name}.log"
    lines = log.read_text(errors="replace").splitlines()
    errors = [line for line in lines if line.lower().startswith("error")]
    if code != 0 or errors:
        detail = errors[0] if errors else f"exit code {code}"
        raise SimulationError(f"{folder / job.name}.sp: {detail} (see {log})")
    job.table = read_table(folder / f"{job.name}.txt", required=save)
    if job.table["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{job.name}: the run stopped at {job.table['time'][-1] * 1e9:.2f} ns of {stop * 1e9:.2f}")


def ring_edges(table):
    return crossings(table["time"], table[RING[0]] - table[RING[1]], 0.0, hysteresis=0.05)


def ring_crossings(table):
    """Rising and falling crossings of stage 1's differential output, in time order."""
    t = table["time"]
    difference = table[RING[0]] - table[RING[1]]
    both = np.concatenate([crossings(t, difference, 0.0, "rise", 0.05), crossings(t, difference, 0.0, "fall", 0.05)])
    return np.sort(both)


def input_edges(table):
    return crossings(table["time"], table[INPUT[0]] - table[INPUT[1]], 0.0, hysteresis=0.02)


# Measurements on plateaus

def plateau_frequency(crossings_both, span, settle):
    """Mean frequency from the rising and falling crossings inside one plateau after settle.

    The count is cut to whole periods between crossings of the same
    direction, so a duty-cycle error does not bias it.
    """
    begin, end = span
    inside = np.sort(np.asarray(crossings_both, dtype=float))
    inside = inside[(inside >= begin + settle) & (inside <= end)]
    last = (inside.size - 1) // 2 * 2
    if last < 2:
        raise MeasureError(f"{inside.size} crossings in the plateau at {begin * 1e9:.1f} ns, so no frequency")
    return (last / 2) / (inside[last] - inside[0])


@dataclass
class Hold:
    """The injection state over the end of one held plateau."""
    locked: bool
    phase_deg: float
    drift_deg: float
    edges: int


def phase_slipped(reference, ring, ratio=4):
    """Whether the ring's phase on the reference makes a slip over the ring edges given.

    A slip is a ring period that holds two or more reference periods too
    many or too few, or an unwrapped phase that spans half a reference
    period or more. A locked phase near 0 degrees makes single periods of
    ratio - 1 and ratio + 1 as it crosses the wrap and back, which is no slip.
    """
    reference = np.asarray(reference, dtype=float)
    ring = np.asarray(ring, dtype=float)
    if ring.size < 2:
        return False
    counts = np.diff(np.searchsorted(reference, ring))
    if np.any(np.abs(counts - ratio) >= 2):
        return True
    _, phases = edge_phase_degrees(reference, ring)
    if phases.size < 2:
        return bool(np.any(counts != ratio))
    path = np.degrees(np.unwrap(np.radians(phases)))
    return bool(path.max() - path.min() >= 180.0)


def plateau_lock(reference, edges, span, hold, tolerance_deg=8.0, ratio=4, settle=5e-9):
    """Lock state over the last hold seconds of a plateau.

    A phase that slips after settle (phase_slipped) means no lock. Otherwise
    the ring counts as locked when the unwrapped injection phase moves less
    than tolerance_deg over the hold window, or when it
    moves more but slows down: its rate over the last third of the window is
    under 0.7 of its rate over the first third. Near a lock edge a locked
    phase converges ever more slowly while a slipping one speeds up after
    the bottleneck, so the rate's trend tells them apart sooner than the
    drift alone.
    """
    begin, end = span
    if hold > (end - begin) * (1 + 1e-6):
        raise MeasureError("hold window longer than the plateau")
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    times, phases = edge_phase_degrees(reference, edges)
    inside = (times >= end - hold) & (times <= end)

    # Take a slip from the unwrapped phase, so a locked phase that dithers across 0 degrees holds
    ring = edges[(edges >= begin + settle) & (edges <= end)]
    slipped = phase_slipped(reference, ring, ratio)
    if np.count_nonzero(inside) < 3:
        if slipped:
            return Hold(False, float("nan"), float("nan"), int(np.count_nonzero(inside)))
        raise MeasureError(f"{np.count_nonzero(inside)} ring edges in the hold window at {end * 1e9:.1f} ns")

    # Compare the phase rate at the start and end of the window
    t = times[inside]
    path = np.degrees(np.unwrap(np.radians(phases[inside])))
    drift = float(path.max() - path.min())
    third = max(2, t.size // 3)
    early = np.polyfit(t[:third], path[:third], 1)[0] if third >= 2 else 0.0
    late = np.polyfit(t[-third:], path[-third:], 1)[0]
    converging = abs(late) < 0.7 * abs(early)
    locked = not slipped and (drift <= tolerance_deg or converging)
    return Hold(locked, circular_mean_degrees(phases[inside]), drift, int(np.count_nonzero(inside)))


def detune_pct(fin, ring_hz):
    """Input frequency less M times the ring's free-running one, in % of the input."""
    return 100.0 * (fin - 4.0 * np.asarray(ring_hz, dtype=float)) / fin


class FreeCurve:
    """Free-running ring frequency against VCTRL, from measured points."""

    def __init__(self, vctrl, hz):
        vctrl = np.asarray(vctrl, dtype=float)
        hz = np.asarray(hz, dtype=float)
        if vctrl.size < 2 or vctrl.shape != hz.shape or not np.all(np.isfinite(hz)):
            raise MeasureError("a free-running curve needs two or more finite points")
        order = np.argsort(vctrl)
        self.vctrl = vctrl[order]
        self.hz = hz[order]
        if np.any(np.diff(self.hz) >= 0):
            raise MeasureError("the ring does not slow monotonically as VCTRL rises")
        degree = min(2, self.vctrl.size - 1)
        self.fit = np.polyfit(self.vctrl, self.hz, degree)

    def frequency(self, vctrl):
        return np.polyval(self.fit, vctrl)

    def gain(self, vctrl):
        return np.polyval(np.polyder(self.fit), vctrl)

    def vctrl_at(self, hz):
        """VCTRL where the fitted curve gives hz, by secant steps from the nearest point."""
        nearest = int(np.argmin(np.abs(self.hz - hz)))
        v0, v1 = self.vctrl[nearest], self.vctrl[nearest] + 1e-3
        for _ in range(30):
            f0, f1 = self.frequency(v0) - hz, self.frequency(v1) - hz
            if f1 == f0:
                break
            v0, v1 = v1, v1 - f1 * (v1 - v0) / (f1 - f0)
            if abs(v1 - v0) < 1e-7:
                return float(v1)
        raise MeasureError(f"no VCTRL gives {hz / 1e6:.2f} MHz on the fitted curve")


# Searches

# Plateau lengths in ring cycles, since injection settles in a few of them
FREE_PLATEAU = 5.0
FREE_SETTLE = 1.6
BAND_PLATEAU = 3.0
BAND_SETTLE = 1.0
# The ring locks within three cycles of the start at the centre, so four more serve to acquire
ACQUIRE = 4.0
SURVEY = (1.2, 2.4, 3.6, 4.8, 6.0)
EXTENSION = 3
SURVEY_PLATEAU = 6.4
SURVEY_HOLD = 3.4
REFINE_PLATEAU = 14.0
REFINE_HOLD = 8.0
REFINE_RAMP = 1.2
APPROACH = 8.0
APPROACH_HOLD = 5.0


def free_frequencies(setup, vctrls, name, bands=None, too_slow=False, length=FREE_PLATEAU, settle=FREE_SETTLE):
    """Free-running ring frequency at each VCTRL (injection gated off), in one staircase.

    With too_slow, a plateau too short to hold one period of the ring gives
    NaN instead of an error, for a band far slower than the target. length
    and settle are in ring cycles.
    """
    bands = bands or [None] * len(vctrls)
    plateaus = [Plateau(v, length * setup.cycle, inject=False, band=b) for v, b in zip(vctrls, bands)]
    job = Job(name, plateaus, list(RING), samplers=False)
    run_job(setup, job)
    edges = ring_crossings(job.table)
    found = []
    for span in job.spans:
        try:
            found.append(plateau_frequency(edges, span, settle * setup.cycle))
        except MeasureError:
            if not too_slow:
                raise
            found.append(np.nan)
    return np.array(found)


def band_search(setup, vctrl=VCTRL_MID):
    """Band whose free-running frequency at vctrl lies nearest fin/4, and that frequency.

    A band too slow to show a period within its plateau, under about half the
    target, is passed over.
    """
    # Count two periods a band, since neighbouring bands lie about 20% apart
    hz = free_frequencies(setup, [vctrl] * 8, "bands", bands=list(range(8)), too_slow=True,
                          length=BAND_PLATEAU, settle=BAND_SETTLE)
    for band, value in enumerate(hz):
        say(f"band {band} at {vctrl:g} V " + ("is too slow to measure" if np.isnan(value) else f"runs at {value / 1e6:.1f} MHz"))
    if np.all(np.isnan(hz)):
        raise MeasureError(f"no band runs at {vctrl:g} V")
    band = int(np.nanargmin(np.abs(hz - setup.fin / 4)))
    return band, float(hz[band])


def centre_vctrl(setup, guess, spacing=0.015, points=5, iterations=3):
    """VCTRL whose free-running frequency is fin/4, and the curve around it.

    Each iteration runs a staircase of points spaced by spacing around the
    guess; the secant between the two points that bracket fin/4 gives the
    next guess, until the bracket lies inside the staircase.
    """
    target = setup.fin / 4
    for number in range(iterations):
        vctrls = guess + spacing * (np.arange(points) - (points - 1) / 2)
        hz = free_frequencies(setup, vctrls, f"free{number}")
        say("free-running " + ", ".join(f"{v:.3f} V {f / 1e6:.2f} MHz" for v, f in zip(vctrls, hz)))
        above = np.flatnonzero(hz >= target)
        below = np.flatnonzero(hz < target)
        if above.size and below.size and above.max() + 1 in below:
            k = int(above.max())
            guess = vctrls[k] + (target - hz[k]) * (vctrls[k + 1] - vctrls[k]) / (hz[k + 1] - hz[k])
            if 1 <= k < points - 2:
                return float(guess), FreeCurve(vctrls, hz)
        else:
            gain = (hz[-1] - hz[0]) / (vctrls[-1] - vctrls[0])
            guess = float(vctrls[points // 2] + (target - hz[points // 2]) / gain)
    raise MeasureError(f"the free-running ring did not bracket {target / 1e6:.2f} MHz in {iterations} staircases")


def vctrl_for_detune(setup, curve, detune):
    """VCTRL at which the input lies detune % above M times the free-running ring."""
    return curve.vctrl_at(setup.fin * (1 - detune / 100.0) / 4)


def held_plateaus(setup, curve, centre, detunes, length):
    """Acquire at the centre, then hold each detune in turn."""
    plateaus = [Plateau(centre, ACQUIRE * setup.cycle)]
    return plateaus + [Plateau(vctrl_for_detune(setup, curve, d), length) for d in detunes]


def first_unlocked(job, hold, skip=1):
    """Index, among the plateaus after skip, of the first one out of lock (None if all hold)."""
    inputs = input_edges(job.table)
    ring = crossings(job.table["time"], job.table[RING[0]] - job.table[RING[1]], 0.0, hysteresis=0.05)
    states = [plateau_lock(inputs, ring, span, min(hold, span[1] - span[0])) for span in job.spans]
    if not states[0].locked and skip:
        raise MeasureError(f"{job.name}: the ring does not lock at the centre")
    for index, state in enumerate(states[skip:]):
        if not state.locked:
            return index, states
    return None, states


def edge_search(setup, curve, centre, side, rounds=1, sections=3, extend=2, survey=SURVEY, save=(), samplers=False,
                sampler_save=(), record=None):
    """Detune (%) of one lock edge, bracketed by held plateaus.

    side is +1 for the high edge (input fast of the ring) and -1 for the low
    one. A survey walks outward from the centre until lock fails; each round
    then holds sections points inside the bracket, outward in turn, and keeps
    the last locked and first unlocked of them. Returns (edge, bracket).
    Every run saves the vectors in save as well. The survey runs keep the
    samplers as samplers asks and save sampler_save too, while the rounds
    watch the ring alone. Every run and its plateaus' detunes (None for the
    acquisition) are appended to record when it is given.
    """
    name = "high" if side > 0 else "low"
    survey = list(survey)
    spacing = (survey[-1] - survey[0]) / (len(survey) - 1) if len(survey) > 1 else survey[0]
    inner = 0.0
    outer = None
    locked_before = [0.0]
    for number in range(extend):
        detunes = [side * d for d in survey]
        plateaus = held_plateaus(setup, curve, centre, detunes, SURVEY_PLATEAU * setup.cycle)
        job = Job(f"{name}_survey{number}", plateaus, list(INPUT + RING) + list(save) + list(sampler_save), samplers=samplers)
        run_job(setup, job)
        if record is not None:
            record.append((job, [None] + detunes))
        index, states = first_unlocked(job, SURVEY_HOLD * setup.cycle)
        say(f"{name} survey: " + ", ".join(f"{d:+.2f}% {'locked' if s.locked else 'slips'}" for d, s in zip(detunes, states[1:])))
        locked_before += survey[:len(survey) if index is None else index]
        if index is not None:
            outer = survey[index]
            inner = survey[index - 1] if index else inner
            break
        inner = survey[-1]
        survey = [inner + spacing * (k + 1) for k in range(EXTENSION)]
    if outer is None:
        raise MeasureError(f"no {name} lock edge within {inner:.1f}% of the centre")
    locked_before = [d for d in locked_before if d < inner]

    # Move the bracket inward while a survey point slips on the longer hold of a round
    number = 0
    while number < rounds:
        points = [inner + (outer - inner) * k / (sections + 1) for k in range(1, sections + 1)]
        detunes = [side * d for d in [inner] + points]
        plateaus = held_plateaus(setup, curve, centre, detunes, REFINE_PLATEAU * setup.cycle)
        for plateau in plateaus[2:]:
            plateau.ramp = REFINE_RAMP * setup.cycle
        plateaus[1].length = APPROACH_HOLD * setup.cycle
        plateaus[1].ramp = APPROACH * setup.cycle
        job = Job(f"{name}_refine{number}", plateaus, list(INPUT + RING) + list(save), samplers=False)
        run_job(setup, job)
        if record is not None:
            record.append((job, [None] + detunes))
        index, states = first_unlocked(job, REFINE_HOLD * setup.cycle, skip=2)
        if not states[1].locked and inner > 0:
            if not locked_before:
                raise MeasureError(f"{name} edge: lock fails at {side * inner:+.3f}%, inside the bracket")
            say(f"{name} round {number}: {side * inner:+.3f}% slips on the longer hold, so the bracket moves inward")
            outer, inner = inner, locked_before.pop()
            continue
        say(f"{name} round {number}: " + ", ".join(f"{side * d:+.3f}% {'locked' if s.locked else 'slips'}" for d, s in zip(points, states[2:])))
        if index is None:
            inner = points[-1]
        else:
            outer = points[index]
            inner = points[index - 1] if index else inner
        number += 1
    return side * 0.5 * (inner + outer), (side * inner, side * outer)


def lock_edges(corner, netlist, folder, fin_hz, vin_pp, band, vctrl, curve=None):
    """Low and high lock edges (%) at a held VCTRL with tracking held, and the CPU seconds.

    Each edge is the detune of the input from four times the ring's
    free-running frequency, (fin - 4 f_free) / fin, at which injection lock
    fails: the low edge is negative (input slow of the ring) and the high
    edge positive. vctrl is the held VCTRL at which the ring's free-running
    frequency is the reference (normally the centre, where it is fin/4).
    Returns (low_pct, high_pct, cpu_s).
    """
    setup = Setup(corner, netlist, folder, fin_hz, vin_pp, band)
    low, high = edges_at(setup, vctrl, curve)
    return low, high, setup.cpu


def edges_at(setup, vctrl, curve=None, near=None, rounds=1, save=(), samplers=False, sampler_save=(), record=None,
             sections=3, survey=SURVEY, brackets=None, surveys=None):
    """Lock edges at vctrl as detunes from the free-running ring there.

    near, a pair of edges (%) found before, centres each survey on its edge,
    with points 0.3% apart, so that the survey alone (rounds=0) brackets it
    to 0.3%. Otherwise the low and high surveys take the points in surveys,
    a pair, or both those in survey. sections,
    save, samplers, sampler_save and record pass to edge_search. Each edge's
    final bracket, on the same scale, is appended to brackets when it is
    given, the low edge's first.
    """
    if curve is None:
        vctrls = vctrl + 0.01 * (np.arange(7) - 3)
        curve = FreeCurve(vctrls, free_frequencies(setup, vctrls, "free_edges"))
    reference = detune_pct(setup.fin, curve.frequency(vctrl))
    surveys = list(surveys or (survey, survey))
    if near is not None:
        surveys = [[max(0.2, abs(edge) + offset) for offset in (-0.45, -0.15, 0.15, 0.45)] for edge in near]
    (low, low_pair), (high, high_pair) = both(
        lambda: edge_search(setup, curve, vctrl, -1, rounds=rounds, sections=sections, survey=surveys[0], save=save,
                            samplers=samplers, sampler_save=sampler_save, record=record),
        lambda: edge_search(setup, curve, vctrl, +1, rounds=rounds, sections=sections, survey=surveys[1], save=save,
                            samplers=samplers, sampler_save=sampler_save, record=record),
    )
    if brackets is not None:
        brackets += [tuple(float(value - reference) for value in pair) for pair in (low_pair, high_pair)]
    return float(low - reference), float(high - reference)


# Sampler states

def levels_at(t, v, reads, threshold):
    """Logic level of v at each read time."""
    t = np.asarray(t, dtype=float)
    reads = np.asarray(reads, dtype=float)
    if reads.size == 0:
        raise MeasureError("no read times")
    if reads.min() < t[0] or reads.max() > t[-1]:
        raise MeasureError("read time outside the waveform")
    return np.interp(reads, t, np.asarray(v, dtype=float)) > threshold


def majority(levels):
    """Share of reads that are high, and the level that most reads give."""
    levels = np.asarray(levels, dtype=bool)
    if levels.size == 0:
        raise MeasureError("no reads to take a majority of")
    share = float(levels.mean())
    return share, share > 0.5


GRAY = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}


def gray_turns(first, quarter):
    """Full turns of the 2-bit Gray count of the presence samples.

    first and quarter are the PH4 and quarter samples, one pair per ring
    cycle. Each step of one position either way adds to a running count, a
    full turn is four steps one way, after which the count restarts. A change
    of both bits at once cannot be given a direction and is counted apart.
    Returns (turns, jumps).
    """
    first = np.asarray(first, dtype=int)
    quarter = np.asarray(quarter, dtype=int)
    if first.shape != quarter.shape or first.size < 2:
        raise MeasureError("the two sample trains differ in length or hold under two samples")
    if not set(np.unique(first)) <= {0, 1} or not set(np.unique(quarter)) <= {0, 1}:
        raise MeasureError("samples must be 0 or 1")
    turns = 0
    jumps = 0
    count = 0
    position = GRAY[(first[0], quarter[0])]
    for a, q in zip(first[1:], quarter[1:]):
        step = (GRAY[(a, q)] - position) % 4
        position = GRAY[(a, q)]
        if step == 1:
            count += 1
        elif step == 3:
            count -= 1
        elif step == 2:
            jumps += 1
        if abs(count) == 4:
            turns += 1
            count = 0
    return turns, jumps


def level_changes(detunes, levels):
    """Detunes midway between successive plateaus whose levels differ."""
    detunes = np.asarray(detunes, dtype=float)
    levels = np.asarray(levels, dtype=bool)
    if detunes.shape != levels.shape or detunes.size < 2:
        raise MeasureError("detunes and levels differ in length or hold under two points")
    if np.any(np.diff(detunes) <= 0):
        raise MeasureError("detunes must rise")
    change = np.flatnonzero(levels[1:] != levels[:-1])
    return 0.5 * (detunes[change] + detunes[change + 1])


def half_width_fraction(detune, low, high):
    """Position of a detune within the lock range: -1 at the low edge, 0 at the centre, +1 at the high edge."""
    if not high > low:
        raise MeasureError("the high edge must lie above the low edge")
    return (np.asarray(detune, dtype=float) - 0.5 * (low + high)) / (0.5 * (high - low))


def flip_phase(detunes, phases, levels):
    """Injection phase where a held sampler's level changes, interpolated in detune.

    The first change from the first point is taken; the phase is
    interpolated on the unwrapped phases of the two points around it, at
    their midpoint. Returns (detune, phase).
    """
    detunes = np.asarray(detunes, dtype=float)
    levels = np.asarray(levels, dtype=bool)
    phases = np.degrees(np.unwrap(np.radians(np.asarray(phases, dtype=float))))
    if not detunes.size == phases.size == levels.size or detunes.size < 2:
        raise MeasureError("detunes, phases and levels differ in length or hold under two points")
    change = np.flatnonzero(levels[1:] != levels[:-1])
    if change.size == 0:
        raise MeasureError("the sampler does not flip over the points held")
    k = int(change[0])
    return 0.5 * (detunes[k] + detunes[k + 1]), float(wrap_degrees(0.5 * (phases[k] + phases[k + 1])))


def code_bracket(codes, levels):
    """The adjacent pair of codes, in rising order, around the first level change.

    codes must rise and their levels must differ at the two ends.
    """
    codes = np.asarray(codes, dtype=int)
    levels = np.asarray(levels, dtype=bool)
    if codes.shape != levels.shape or codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise MeasureError("codes must rise and match their levels")
    if levels[0] == levels[-1]:
        raise MeasureError(f"the sampler reads {int(levels[0])} at codes {codes[0]} and {codes[-1]}, so no flip lies between")
    k = int(np.flatnonzero(levels[1:] != levels[:-1])[0])
    return int(codes[k]), int(codes[k + 1])


def codes_between(low, high, count):
    """Up to count codes spread evenly strictly between low and high."""
    inside = np.unique(np.round(np.linspace(low, high, count + 2)[1:-1]).astype(int))
    return [int(code) for code in inside if low < code < high]


# Sampler runs

SAMPLE = "v(sample)"
PRESENCE = ("v(present_a)", "v(present_b)", "v(quarter)")
CODE_PLATEAU_CYCLES = 4
READ_CYCLES = 3.4


@dataclass
class Reading:
    """Lock state and sampler levels over the end of one plateau."""
    detune: float
    code: int
    hold: Hold
    sample: float
    present_a: float
    present_b: float
    quarter: float


def sampler_save(setup):
    ports = subckt_ports(Path(setup.top).read_text(), "alnyx")
    names = {port.upper() for port in ports}
    missing = [name for name in ("SAMPLE", "PRESENT_A", "PRESENT_B", "QUARTER") if name not in names]
    if missing:
        raise MeasureError(f"the top level has no {', '.join(missing)} output")
    return list(INPUT + RING) + [SAMPLE, *PRESENCE]


def read_times(ring, span, hold):
    """Presence and tracking read times: each ring edge in the window, and half a ring period later."""
    begin, end = span
    ring = np.asarray(ring, dtype=float)
    inside = ring[(ring >= end - hold) & (ring <= end)]
    if inside.size < 2:
        raise MeasureError(f"{inside.size} ring edges to read the samplers at {end * 1e9:.1f} ns")
    half = 0.5 * float(np.median(np.diff(inside)))
    inside = inside[inside + half <= end]
    if inside.size == 0:
        raise MeasureError(f"no read time fits the plateau ending at {end * 1e9:.1f} ns")
    return inside, inside + half


def readings(setup, job, detunes, codes, hold):
    """A Reading for each plateau of a sampler job."""
    table = job.table
    t = table["time"]
    inputs = input_edges(table)
    ring = ring_edges(table)
    threshold = setup.corner.vdd / 2
    result = []
    for span, detune, code in zip(job.spans, detunes, codes):
        state = plateau_lock(inputs, ring, span, hold)
        presence_reads, sample_reads = read_times(ring, span, hold)
        shares = [majority(levels_at(t, table[name], presence_reads, threshold))[0] for name in PRESENCE]
        sample = majority(levels_at(t, table[SAMPLE], sample_reads, threshold))[0]
        result.append(Reading(detune, code, state, sample, *shares))
    return result


def gray_run_turns(setup, job, start):
    """Full Gray turns of the PH4 and quarter samples read once a ring cycle after start."""
    table = job.table
    ring = ring_edges(table)
    reads = ring[(ring >= start) & (ring <= table["time"][-1])]
    threshold = setup.corner.vdd / 2
    first = levels_at(table["time"], table[PRESENCE[0]], reads, threshold)
    quarter = levels_at(table["time"], table[PRESENCE[2]], reads, threshold)
    return gray_turns(first.astype(int), quarter.astype(int))


def range_survey(setup, curve, centre, low, high, fractions, length=6.0, hold=3.4, code=None):
    """Held plateaus across the lock range at fractions of the half width, in rising order.

    The ring acquires at the centre VCTRL, moves slowly to the first point
    and then walks up through the others. Returns the readings and the Gray
    turns counted from the first point on.
    """
    mid = 0.5 * (low + high)
    half = 0.5 * (high - low)
    detunes = [mid + f * half for f in fractions]
    cycle = setup.cycle
    plateaus = [Plateau(centre, ACQUIRE * cycle, trim=code)]
    for detune in detunes:
        plateaus.append(Plateau(vctrl_for_detune(setup, curve, detune), length * cycle, trim=code))
    plateaus[1].ramp = APPROACH * cycle
    job = Job("range", plateaus, sampler_save(setup))
    run_job(setup, job)
    code = setup.mid_code if code is None else code
    found = readings(setup, job, [None] + detunes, [code] * len(plateaus), hold * cycle)[1:]
    turns = gray_run_turns(setup, job, job.spans[1][0])
    return found, turns


def flip_scan(setup, curve, centre, detunes, code, name, length=5.6, hold=3.0, approach=None):
    """Held plateaus at detunes (rising) with one trim code: readings of each.

    The ring acquires at the centre VCTRL, then moves to the first point,
    slowly when approach is given.
    """
    cycle = setup.cycle
    plateaus = [Plateau(centre, ACQUIRE * cycle, trim=code)]
    plateaus += [Plateau(vctrl_for_detune(setup, curve, d), length * cycle, trim=code) for d in detunes]
    if approach:
        plateaus[1].ramp = approach * cycle
    job = Job(name, plateaus, sampler_save(setup))
    run_job(setup, job)
    found = readings(setup, job, [None] + list(detunes), [code] * len(plateaus), hold * cycle)
    if not found[0].hold.locked:
        raise MeasureError(f"{name}: the ring does not lock at the centre")
    return found[1:]


def locked_flip(found, name):
    """Detune and phase of the sampler's first flip among locked readings.

    A reading whose decisions split evenly counts as flipped, because the
    flop dithers only at its balance point.
    """
    unlocked = [r.detune for r in found if not r.hold.locked]
    if unlocked:
        raise MeasureError(f"{name}: lock lost at {unlocked[0]:+.3f}% inside the lock range")
    return flip_phase([r.detune for r in found], [r.hold.phase_deg for r in found], [r.sample >= 0.5 for r in found])


def presence_crossings(found, low, high):
    """Where each presence sample changes level among locked readings, as fractions of the half width.

    Returns a dict of sample name to its crossings, nearest the centre first.
    """
    locked = [r for r in found if r.hold.locked]
    detunes = [r.detune for r in locked]
    result = {}
    for name in ("present_a", "present_b", "quarter"):
        levels = [getattr(r, name) > 0.5 for r in locked]
        fractions = half_width_fraction(level_changes(detunes, levels), low, high)
        result[name] = sorted((float(f) for f in fractions), key=abs)
    return result


def code_search(setup, vctrl, sections=7, rounds=4):
    """Trim code at which the tracking sampler flips with VCTRL held.

    Each round holds the bracket's two ends and up to sections codes
    between them for a few ring cycles each, with the ring locked
    throughout, and keeps the adjacent pair around the first change of the
    sampler's majority level. Returns (code, readings of the last round):
    the upper code of the final pair.
    """
    low, high = 0, 2 * setup.mid_code - 1
    cycle = setup.cycle
    last = []
    for number in range(rounds):
        codes = [low] + codes_between(low, high, sections) + [high]
        plateaus = [Plateau(vctrl, ACQUIRE * cycle, trim=codes[0])]
        plateaus += [Plateau(vctrl, CODE_PLATEAU_CYCLES * cycle, trim=code) for code in codes[1:]]
        job = Job(f"codes{number}", plateaus, sampler_save(setup))
        run_job(setup, job)
        last = readings(setup, job, [None] * len(codes), codes, READ_CYCLES * cycle)
        if not all(r.hold.locked for r in last):
            raise MeasureError(f"codes{number}: the ring leaves lock while the trim moves")
        levels = [r.sample >= 0.5 for r in last]
        say(f"codes{number}: " + ", ".join(f"{c}:{r.sample:.2f}" for c, r in zip(codes, last)))
        low, high = code_bracket(codes, levels)
        if high - low == 1:
            return high, last
    raise MeasureError(f"the trim search did not close within {rounds} rounds ({low} to {high})")
