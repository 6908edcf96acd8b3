"""Clock presence and slip readings."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from alnyx.lockedge import ACQUIRE, INPUT, RING, Job, Plateau, input_edges, plateau_lock, ring_edges, run_job
from alnyx.lockedge import vctrl_for_detune
from alnyx.measure import MeasureError, crossings
from alnyx.spice import run_deck
from alnyx.waves import read_table

REFCLK_PERIOD = 10e-9
WINDOW_CYCLES = 16
PRESENT_EDGES = 3
RATIO = 64
EDGE_FRACTIONS = (-0.8, 0.8)
HOLD_CYCLES = 3.4
RAMP_CYCLES = 5.0
READ_DELAY = 0.6
RUNNING = 200e-9
STOPPED = 200e-9
QUIET_AFTER = 5e-9
UNDRIVEN_SETTLE = 20e-9
TAPS = {"A": "v(tap4)", "B": "v(tap5)"}
SLIPS = {"A": ("v(slipa1)", "v(slipa0)"), "B": ("v(slipb1)", "v(slipb0)")}
PRESCK = "v(presck)"
GRAY = ("v(gray1)", "v(gray0)")
STOP_VECTORS = ("v(xdrv.presck)", "v(xdrv.gray0)", "v(xdrv.gray1)", "v(xdrv.half)", "v(xdrv.xdiv.sp)", "v(xdrv.xdiv.sb)",
                "v(xopen.presck)", "v(xopen.half)", "v(xopen.xdiv.sp)", "v(xopen.xdiv.sb)")


# Logic's rules on the samples

def window_counts(edges, start, stop, period=REFCLK_PERIOD, cycles=WINDOW_CYCLES):
    """PRESCK edges (rising and falling) in every window of cycles REFCLK periods that fits in start..stop.

    Windows start on REFCLK edges, one period apart, as the logic's count does.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    length = cycles * period
    if stop - start < length:
        raise MeasureError(f"{(stop - start) * 1e9:.1f} ns holds no window of {length * 1e9:.0f} ns")
    first = np.ceil(start / period - 1e-9) * period
    opens = np.arange(first, stop - length + 1e-15, period)
    if opens.size == 0:
        raise MeasureError(f"no REFCLK-aligned window of {length * 1e9:.0f} ns fits {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return np.searchsorted(edges, opens + length) - np.searchsorted(edges, opens)


def absent_windows(counts, threshold=PRESENT_EDGES):
    """Windows in which the logic reads the clock as absent."""
    return int(np.count_nonzero(np.asarray(counts) < threshold))


def gray_code(high, low):
    """State number (0 to 3) along the Gray sequence 00, 01, 11, 10."""
    return {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}[(int(high), int(low))]


def slip_flags(states, reference):
    """Samples outside reference that follow another outside sample, as the logic flags a slip."""
    reference = set(reference)
    if not reference:
        raise MeasureError("an empty reference set")
    outside = [state not in reference for state in states]
    return sum(1 for number in range(1, len(outside)) if outside[number] and outside[number - 1])


def sample_states(t, high, low, clock, start, stop, threshold, delay=READ_DELAY):
    """Gray states of a slip sampler pair read after each rising clock edge between start and stop.

    Each read lies delay of a clock period after its edge, where the flop's output has settled.
    """
    edges = crossings(t, clock, threshold, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} sampler clock edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    period = float(np.median(np.diff(edges)))
    reads = edges + delay * period
    reads = reads[reads <= stop]
    levels_high = np.interp(reads, t, high) > threshold
    levels_low = np.interp(reads, t, low) > threshold
    return [gray_code(a, b) for a, b in zip(levels_high, levels_low)]


def moves_after(t, signal, start, level, hysteresis=0.05):
    """Crossings of level either way after start, each needing hysteresis volts beyond it first."""
    found = np.concatenate([crossings(t, signal, level, "rise", hysteresis), crossings(t, signal, level, "fall", hysteresis)])
    return int(np.count_nonzero(found > start))


# Held plateaus across the lock range

@dataclass
class SlipRead:
    label: str
    detune: float
    locked: bool
    states: dict = field(default_factory=dict)


def plateau_run(setup, curve, low, high):
    """Slip samples on held plateaus at the centre and near both lock edges, and the divider's ratio there."""
    centre = 0.5 * (low + high)
    half = 0.5 * (high - low)
    cycle = setup.cycle
    points = [("centre", centre)] + [(f"{f:+.1f}", centre + f * half) for f in EDGE_FRACTIONS]
    plateaus = [Plateau(vctrl_for_detune(setup, curve, centre), (ACQUIRE + HOLD_CYCLES) * cycle)]
    # Ramp twice as long across the whole range as from the centre to an edge
    for number, (_, detune) in enumerate(points[1:]):
        plateau = Plateau(vctrl_for_detune(setup, curve, detune), HOLD_CYCLES * cycle)
        plateau.ramp = RAMP_CYCLES * cycle * (1 + number)
        plateaus.append(plateau)
    save = list(INPUT + RING) + [PRESCK, *TAPS.values(), *GRAY] + [name for pair in SLIPS.values() for name in pair]
    job = Job("presence", plateaus, save, samplers="presence")
    run_job(setup, job)
    return job, points


def plateau_reads(setup, job, points):
    """SlipReads of each plateau's hold window, and the PRESCK edge intervals in input periods."""
    table = job.table
    t = table["time"]
    threshold = setup.corner.vdd / 2
    inputs = input_edges(table)
    ring = ring_edges(table)
    hold = HOLD_CYCLES * setup.cycle
    found = []
    for (label, detune), span in zip(points, job.spans):
        state = plateau_lock(inputs, ring, span, hold)
        read = SlipRead(label, detune, state.locked)
        for tap, clock in TAPS.items():
            high, low = SLIPS[tap]
            read.states[tap] = sample_states(t, table[high], table[low], table[clock], span[1] - hold, span[1], threshold)
        found.append(read)
    edges = np.sort(np.concatenate([crossings(t, table[PRESCK], threshold, "rise"),
                                    crossings(t, table[PRESCK], threshold, "fall")]))
    edges = edges[edges >= job.spans[0][0]]
    intervals = np.diff(edges) * setup.fin
    return found, intervals


def slip_wrong(reads):
    """Slip flags of each tap over every plateau, with the centre's states as its reference."""
    wrong = {}
    for tap in TAPS:
        centre = [read for read in reads if read.label == "centre"]
        if len(centre) != 1:
            raise MeasureError("no centre plateau to take the slip reference from")
        reference = set(centre[0].states[tap])
        wrong[tap] = sum(slip_flags(read.states[tap], reference) for read in reads)
    return wrong


# Input running, then stopped

def stop_deck(corner, fin, vin_pp, output):
    """Receiver and presence divider with the input running, then stopped, beside an undriven pair."""
    period = 1.0 / fin
    stop = round(RUNNING * fin) * period
    end = stop + STOPPED
    step = period / 20
    vectors = " ".join(STOP_VECTORS)
    return f"""* Alnyx presence divider with the input stopped, at {corner.name}
.include {corner.header}
.include {corner.netlist}
.option method=trap

* receiver and presence divider with their loads
.subckt presence_path inp inn vdd
Ibias vdd ibias 20u
Xrx inp inn ibias rxp rxn vcm nbias vdd 0 cml_rx
Cinj rxp 0 35f $ injector gate of 20 fF and 100 um route
Cdummy rxn 0 35f $ dummy injector of 20 fF and 100 um route
Xdiv rxp rxn nbias half halfb vdd 0 cml_div2
Xchain half halfb presck gray0 gray1 vdd 0 tspc_chain
Cgray0 gray0 0 19f $ two slip sampler data pins and 100 um route
Cgray1 gray1 0 19f $ two slip sampler data pins and 100 um route
Cpresck presck 0 5f $ logic input
.ends presence_path

Vdd vdd 0 {corner.vdd:g}

* Stop the forwarded clock after a whole number of cycles, at a zero crossing.
Bckp ckp_src 0 V = 0.9 + (time < {stop:.6e} ? {vin_pp / 2:g}*sin(2*pi*{fin:.6e}*time) : 0)
Bckn ckn_src 0 V = 0.9 - (time < {stop:.6e} ? {vin_pp / 2:g}*sin(2*pi*{fin:.6e}*time) : 0)
Rckp ckp_src ckp 50
Rckn ckn_src ckn 50
Xdrv ckp ckn vdd presence_path

* pads held at mid-rail from the start
Vmid mid 0 0.9
Ropenp mid openp 50
Ropenn mid openn 50
Xopen openp openn vdd presence_path

.control
save {vectors}
tran {step:.6e} {end:.6e}
wrdata {output} {vectors}
quit
.endc
.end
""", stop, end


@dataclass
class StopResult:
    running_absent: int
    stopped_present: int
    moves_after_stop: int
    moves_undriven: int
    running_counts: tuple
    stopped_counts: tuple
    cpu: float


def stop_reads(table, vdd, fin, stop, end):
    """Presence windows while the input runs and after it stops, and divider moves after the stop."""
    missing = [name for name in STOP_VECTORS if name not in table]
    if missing or "time" not in table:
        raise MeasureError(f"the stopped-input record lacks {', '.join(missing) or 'time'}")
    t = table["time"]
    threshold = vdd / 2

    def both_edges(name):
        return np.sort(np.concatenate([crossings(t, table[name], threshold, "rise"),
                                       crossings(t, table[name], threshold, "fall")]))

    # Let the divider start before the first window
    edges = both_edges("v(xdrv.presck)")
    if edges.size < 2:
        raise MeasureError(f"{edges.size} PRESCK edges while the input runs")
    running = window_counts(edges, edges[0], stop)
    stopped = window_counts(edges, stop, end)
    quiet = stop + QUIET_AFTER
    moves = sum(moves_after(t, table[name], quiet, threshold) for name in ("v(xdrv.presck)", "v(xdrv.gray0)", "v(xdrv.gray1)", "v(xdrv.half)"))
    moves += moves_after(t, table["v(xdrv.xdiv.sp)"] - table["v(xdrv.xdiv.sb)"], quiet, 0.0)

    # The undriven divider may leave a balanced operating point once, and must then stay
    undriven = sum(moves_after(t, table[name], UNDRIVEN_SETTLE, threshold) for name in ("v(xopen.presck)", "v(xopen.half)"))
    undriven += moves_after(t, table["v(xopen.xdiv.sp)"] - table["v(xopen.xdiv.sb)"], UNDRIVEN_SETTLE, 0.0)
    return running, stopped, moves, undriven


def stop_run(corner, folder, fin, vin_pp):
    text, stop, end = stop_deck(corner, fin, vin_pp, "stopped.txt")
    cpu = run_deck(text, folder, "stopped", outputs=["stopped.txt"])
    table = read_table(Path(folder) / "stopped.txt", required=STOP_VECTORS)
    running, stopped, moves, undriven = stop_reads(table, corner.vdd, fin, stop, end)
    return StopResult(absent_windows(running), int(np.count_nonzero(stopped >= PRESENT_EDGES)), moves, undriven,
                      tuple(int(c) for c in running), tuple(int(c) for c in stopped), cpu)


# Row

def presence_figures(setup, curve, low, high, say):
    """Figures of the presence and slip row on held plateaus and with the input stopped."""
    job, points = plateau_run(setup, curve, low, high)
    reads, intervals = plateau_reads(setup, job, points)
    for read in reads:
        say(f"presence plateau {read.label} ({read.detune:+.3f}%): " + ("locked" if read.locked else "not locked")
            + ", Gray states " + ", ".join(f"{tap} {''.join(str(s) for s in states)}" for tap, states in read.states.items()))
    unlocked = [read.label for read in reads if not read.locked]
    if unlocked:
        raise MeasureError(f"the ring does not hold lock on the presence plateaus {', '.join(unlocked)}")
    wrong_slips = slip_wrong(reads)
    kept = min(wrong_slips, key=lambda tap: wrong_slips[tap])
    wrong_ratio = int(np.count_nonzero(np.abs(intervals - RATIO / 2) > 0.5))
    say(f"slip flags against the centre's states: A {wrong_slips['A']}, B {wrong_slips['B']}, so centring keeps {kept}")
    say(f"PRESCK edges {intervals.size + 1} on the plateaus, " + (
        f"{intervals.min():.2f} to {intervals.max():.2f} input periods apart" if intervals.size else "no interval")
        + f", {wrong_ratio} not {RATIO // 2}")
    if intervals.size < 1:
        raise MeasureError("fewer than two PRESCK edges on the presence plateaus")

    stopped = stop_run(setup.corner, setup.folder, setup.fin, setup.vin_pp)
    setup.cpu += stopped.cpu
    say(f"input running: {len(stopped.running_counts)} windows of {WINDOW_CYCLES} REFCLK cycles with "
        f"{min(stopped.running_counts)} to {max(stopped.running_counts)} PRESCK edges, {stopped.running_absent} read as absent")
    say(f"input stopped: {len(stopped.stopped_counts)} windows with {min(stopped.stopped_counts)} to "
        f"{max(stopped.stopped_counts)} edges, {stopped.stopped_present} read as present, "
        f"{stopped.moves_after_stop} divider moves after the stop, {stopped.moves_undriven} in the undriven divider, "
        f"{stopped.cpu:.1f} s CPU")
    wrong = wrong_slips[kept] + wrong_ratio + stopped.running_absent + stopped.stopped_present \
        + stopped.moves_after_stop + stopped.moves_undriven
    return {
        "presence_wrong": wrong,
        "slip_flags_a": wrong_slips["A"],
        "slip_flags_b": wrong_slips["B"],
        "presck_ratio_wrong": wrong_ratio,
        "presence_absent_running": stopped.running_absent,
        "presence_present_stopped": stopped.stopped_present,
        "divider_moves_stopped": stopped.moves_after_stop + stopped.moves_undriven,
    }
