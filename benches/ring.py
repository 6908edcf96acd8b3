#!/usr/bin/env python3
# Ring tuning bench

import argparse
import csv
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alnyx.measure import MeasureError, crossings  # noqa: E402
from alnyx.spice import Corner, SimulationError, run_deck  # noqa: E402
from alnyx.tuning import (  # noqa: E402
    band_overlap_pct,
    coverage,
    delay_under_ripple,
    gain_at,
    settled_frequency,
    supply_sensitivity,
)
from alnyx.waves import WaveformError, read_table  # noqa: E402

# The low-threshold loads keep the ring running to 1.1 V at tt, and the wider range
# lets a band hold its frequency from 1.71 to 1.89 V
VCTRL_LOW = 0.60
VCTRL_HIGH = 1.10
VCTRL_POINTS = (VCTRL_LOW, 0.5 * (VCTRL_LOW + VCTRL_HIGH), VCTRL_HIGH)
RING_LOW = 300e6
RING_HIGH = 400e6
STEP = 20e-12

# Free-running windows (settle, stop). Measured at stage 1, the ring's mean
# frequency over the survey window reads up to 0.75% fast of its final value,
# and over the fine window up to 0.13%, in the slowest cases found (ss, band 2).
SURVEY = (4e-9, 11e-9)
LONG = (6e-9, 24e-9)
FINE = (10e-9, 20e-9)
SLOW_END = (6e-9, 14e-9)
HOLD_TEMPS = (-40, 125)


def say(text):
    print(f"ring: {text}", flush=True)


@dataclass
class FreeRun:
    band: int
    vctrl: float
    vdd: float
    temp: float
    window: tuple
    frequency: float = None
    ceiling: float = None
    period: float = None


def ring_deck(corner, netlist, body, control, bands=None):
    """The ring with its receiver, bias and eight phase buffers, VCTRL from the bench.

    bands replaces the band-bit sources, which otherwise sit at 0 V until altered.
    """
    buffers = []
    for number, (plus, minus) in enumerate(
        [("s1p", "s1n"), ("s2p", "s2n"), ("s3p", "s3n"), ("s4p", "s4n"),
         ("s1n", "s1p"), ("s2n", "s2p"), ("s3n", "s3p"), ("s4n", "s4p")]
    ):
        buffers.append(f"Xph{number} {plus} {minus} ph{number} tap{number} vdd 0 clkbuf")
        buffers.append(f"Cload{number} ph{number} 0 150f")
        buffers.append(f"Ctap{number} tap{number} 0 9f")
    return f"""* Alnyx ring tuning at {corner.name}
.include {corner.header}
.include {netlist}
.option method=trap

* supply, bias and a quiet receiver
{body}
Ibias vdd ibias 20u
Vckp ckp 0 0.9
Vckn ckn 0 0.9
Xrx ckp ckn ibias rxp rxn vcm nbias vdd 0 cml_rx

* ring with injection gated off
Xring rxp vcm inj_en band0 band1 band2 vctrl nbias s1p s1n s2p s2n s3p s3n s4p s4n vbn vdd 0 ring
Vinj_en inj_en 0 0
{bands or chr(10).join(f"Vband{bit} band{bit} 0 0" for bit in range(3))}

* phase buffers at their loads
{chr(10).join(buffers)}

* kick the ring
.ic v(s1p)={corner.vdd:g} v(s1n)=1.0

.control
{control}
quit
.endc
.end
"""


def band_levels(vdd, band):
    return "\n".join(f"alter vband{bit} dc = {vdd * (band >> bit & 1):g}" for bit in range(3))


def free_run(corner, netlist, folder, name, runs):
    """Run each free-running point in one deck and fill in its frequency or ceiling."""
    body = f"Vdd vdd 0 {corner.vdd:g}\nVvctrl vctrl 0 {VCTRL_LOW:g}"
    control = []
    outputs = []
    for number, run in enumerate(runs):
        output = f"{name}_{number}.txt"
        control += [
            f"option temp={run.temp:g}",
            f"alter vdd dc = {run.vdd:g}",
            band_levels(run.vdd, run.band),
            f"alter vvctrl dc = {run.vctrl:g}",
            f"tran {STEP:g} {run.window[1]:g} 0 {STEP:g}",
            f"wrdata {output} v(ph0) v(s1p) v(s1n)",
            "destroy all",
        ]
        outputs.append(output)
    cpu = run_deck(ring_deck(corner, netlist, body, "\n".join(control)), folder, name, outputs)

    # Take the rate at stage 1, whose crossings settle faster than the buffer's bias,
    # and count the point only if PH0 toggles as well
    for run, output in zip(runs, outputs):
        wave = read_table(folder / output, required=["v(ph0)", "v(s1p)", "v(s1n)"])
        edges = crossings(wave["time"], wave["v(s1p)"] - wave["v(s1n)"], 0.0, hysteresis=0.1)
        run.frequency, run.ceiling = settled_frequency(edges, *run.window)
        run.period = float(np.diff(edges)[-1]) if edges.size >= 2 else None
        edges = crossings(wave["time"], wave["v(ph0)"], run.vdd / 2, hysteresis=0.3)
        toggles, ceiling = settled_frequency(edges, *run.window)
        if toggles is None:
            run.frequency, run.ceiling = None, ceiling
    return cpu


def sweep(corner, netlist, folder):
    """Free-running frequency of every band at the ends and middle of the VCTRL range.

    Every point first runs for the survey window. A point too slow for it is
    rerun for the long window if it sets the middle or top of a band, the
    lowest frequency of the slowest band, or the slow end of the band that may
    pass 300 or 400 MHz nearest below mid-range. Otherwise only its ceiling is
    kept, which the coverage and overlap figures use as the band's low end, so
    both err on the safe side.
    """
    points = np.array(VCTRL_POINTS)
    runs = [FreeRun(band, vctrl, corner.vdd, corner.temp, SURVEY) for band in range(8) for vctrl in points]
    cpu = free_run(corner, netlist, folder, "survey", runs)

    # Rerun a slow point where a row needs its value
    middle = {run.band: run.frequency or 0.0 for run in runs if run.vctrl == VCTRL_POINTS[1]}
    needed = {7}
    for target in (RING_LOW, RING_HIGH):
        above = [band for band in range(8) if middle[band] > target]
        if above:
            needed.add(min(above, key=lambda band: middle[band]))
    slow = [run for run in runs if run.frequency is None and (run.vctrl < VCTRL_HIGH or run.band in needed)]
    if slow:
        # Stop once two and a half periods of the kick's estimate have passed the settling time
        for run in slow:
            stop = LONG[1] if run.period is None else min(LONG[1], LONG[0] + 2.5 * run.period)
            run.window = (LONG[0], stop)
        say(f"{len(slow)} slow points rerun for up to {LONG[1] * 1e9:.0f} ns")
        cpu += free_run(corner, netlist, folder, "survey_long", slow)

    table = np.full((8, points.size), np.nan)
    ceiling = np.full((8, points.size), np.nan)
    for run in runs:
        index = int(np.flatnonzero(np.isclose(points, run.vctrl))[0])
        if run.frequency is not None:
            table[run.band, index] = run.frequency
        else:
            ceiling[run.band, index] = run.ceiling
    for band in range(8):
        shown = ", ".join(
            f"{table[band, index] / 1e6:.0f}" if not np.isnan(table[band, index]) else f"<{ceiling[band, index] / 1e6:.0f}"
            for index in range(points.size)
        )
        say(f"band {band} (MHz at VCTRL {', '.join(f'{point:g}' for point in points)} V): {shown}")
    return points, table, ceiling, cpu


def refine(corner, netlist, folder, points, table, target):
    """Band and VCTRL for target, with one secant step from a fine run at the survey's estimate."""
    band, vctrl = pick(points, table, target)
    run = FreeRun(band, vctrl, corner.vdd, corner.temp, FINE)
    cpu = free_run(corner, netlist, folder, "refine", [run])
    if run.frequency is None:
        raise MeasureError(f"band {band} does not run at {vctrl:.4f} V")
    valid = ~np.isnan(table[band])
    nearest = np.flatnonzero(valid)[np.argmin(np.abs(points[valid] - vctrl))]
    slope = (run.frequency - table[band, nearest]) / (vctrl - points[nearest])
    refined = vctrl + (target - run.frequency) / slope
    say(f"band {band} runs at {run.frequency / 1e6:.2f} MHz at {vctrl:.4f} V, so {target / 1e6:.0f} MHz lies at {refined:.4f} V")
    return band, refined, cpu


def ripple_run(corner, netlist, folder, band, vctrl, amplitude=0.02, frequency=10e6, cycles=2, lead=40e-9):
    """Ring frequency under supply ripple, with VCTRL on the filter capacitor to VDD.

    The ring's own figure is taken at the differential zero crossings of stage 1,
    because the phase buffer's delay also moves with the supply and belongs to its
    own budget line. The figure at PH0 is returned beside it.
    """
    stop = cycles / frequency + lead
    ripple = f"sin({corner.vdd:g} {amplitude:g} {frequency:g} {lead:g})"
    body = "\n".join(
        [
            f"Vdd vdd 0 dc {corner.vdd:g} {ripple}",
            f"Vvctrl vset 0 {vctrl:.5f}",
            "Rvctrl vset vctrl 10meg",
            "Cfilter vctrl vdd 5p",
        ]
    )

    # Band bits that are set follow VDD, as the logic's outputs do
    bands = "\n".join(
        f"Vband{bit} band{bit} 0 dc {corner.vdd:g} {ripple}" if band >> bit & 1 else f"Vband{bit} band{bit} 0 0"
        for bit in range(3)
    )
    control = "\n".join(
        [
            f"tran {STEP:g} {stop:g} 0 {STEP:g}",
            "wrdata ripple.txt v(ph0) v(s1p) v(s1n) v(vdd)",
        ]
    )
    cpu = run_deck(ring_deck(corner, netlist, body, control, bands), folder, "ripple", ["ripple.txt"])
    wave = read_table(folder / "ripple.txt", required=["v(ph0)", "v(s1p)", "v(s1n)", "v(vdd)"])

    # Ring nodes
    edges = crossings(wave["time"], wave["v(s1p)"] - wave["v(s1n)"], 0.0, hysteresis=0.1)
    edges = edges[edges > lead]
    ring = supply_sensitivity(edges, frequency, amplitude)
    say(f"ripple run at {(edges.size - 1) / (edges[-1] - edges[0]) / 1e6:.1f} MHz mean")

    # Phase buffer output
    edges = crossings(wave["time"], wave["v(ph0)"], corner.vdd / 2, hysteresis=0.3)
    buffered = supply_sensitivity(edges[edges > lead], frequency, amplitude)

    # Take the buffer's delay at half of its own rippling supply, where the next stage switches
    outputs = crossings(wave["time"], wave["v(ph0)"] - 0.5 * wave["v(vdd)"], 0.0, hysteresis=0.3)
    inputs = crossings(wave["time"], wave["v(s1p)"] - wave["v(s1n)"], 0.0, hysteresis=0.1)
    delay, delay_slope = delay_under_ripple(inputs[inputs > lead], outputs[outputs > lead], frequency, amplitude)
    say(f"phase buffer takes {delay * 1e12:.1f} ps from stage 1 to PH0, {delay_slope * 1e12:.1f} ps/V under ripple")
    return ring, buffered, (delay, delay_slope), cpu


def band_hold(corner, netlist, folder, points, table):
    """Margin by which a band chosen here still reaches its frequency at the range's extremes.

    For 300 and 400 MHz the band is chosen at this corner. At each temperature
    extreme the fast end of the VCTRL range runs at 1.71 V and the slow end at
    1.89 V, because the ring runs on VDD minus VCTRL and so is slowest at the
    low supply and fastest at the high one. The margin is the distance of the
    target inside that span, as a share of the target, and a target outside
    gives a negative margin. A slow end too slow for the window counts at its
    ceiling, which can only shrink the margin.
    """
    chosen = {target: pick(points, table, target)[0] for target in (RING_LOW, RING_HIGH)}
    runs = []
    for band in sorted(set(chosen.values())):
        for temp in HOLD_TEMPS:
            runs.append(FreeRun(band, VCTRL_LOW, 1.71, temp, FINE))
            runs.append(FreeRun(band, VCTRL_HIGH, 1.89, temp, SLOW_END))
    cpu = free_run(corner, netlist, folder, "hold", runs)

    worst = float("inf")
    for target, band in chosen.items():
        for temp in HOLD_TEMPS:
            fast, slow = [run for run in runs if run.band == band and run.temp == temp]
            if fast.frequency is None:
                raise MeasureError(f"band {band} at {VCTRL_LOW} V, {temp} C, 1.71 V is below {fast.ceiling / 1e6:.0f} MHz")
            slow_value = slow.frequency if slow.frequency is not None else slow.ceiling
            margin = 100.0 * min(fast.frequency - target, target - slow_value) / target
            shown = f"{slow_value / 1e6:.0f}" if slow.frequency is not None else f"below {slow_value / 1e6:.0f}"
            say(
                f"band {band} for {target / 1e6:.0f} MHz at {temp} C spans {shown} MHz (1.89 V) "
                f"to {fast.frequency / 1e6:.0f} MHz (1.71 V), margin {margin:.1f}%"
            )
            worst = min(worst, margin)
    return worst, cpu


def write_curves(folder, points, table):
    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vctrl_v"] + [f"band{band}_mhz" for band in range(8)])
        for index, vctrl in enumerate(points):
            writer.writerow(
                [f"{vctrl:g}"] + ["" if np.isnan(table[band, index]) else f"{table[band, index] / 1e6:.3f}" for band in range(8)]
            )


def main():
    parser = argparse.ArgumentParser(description="Alnyx ring tuning bench")
    parser.add_argument("--folder", default="build/ring")
    args = parser.parse_args()
    corner = Corner.from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", args.folder))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        say(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C")
        points, table, ceiling, sweep_cpu = sweep(corner, corner.netlist, folder)
        say(f"sweep took {sweep_cpu:.0f} s of CPU")
        write_curves(folder, points, table)

        # Count a band's unmeasured low end at its ceiling
        bounded = np.where(np.isnan(table), ceiling, table)
        low, high = coverage(bounded)
        overlap = band_overlap_pct(bounded, RING_LOW, RING_HIGH)
        gains = [gain_at(points, table[band], VCTRL_POINTS[1]) for band in range(8)]

        # Take the band and VCTRL that give 400 MHz for the ripple run
        band, vctrl, refine_cpu = refine(corner, corner.netlist, folder, points, table, RING_HIGH)
        sensitivity, buffered, (buffer_delay, buffer_slope), ripple_cpu = ripple_run(
            corner, corner.netlist, folder, band, vctrl
        )
        ripple_cpu += refine_cpu
        say(f"ripple run in band {band} at {vctrl:.4f} V took {ripple_cpu:.0f} s of CPU with its fine run")

        hold_margin, hold_cpu = band_hold(corner, corner.netlist, folder, points, table)
        say(f"hold runs took {hold_cpu:.0f} s of CPU")
    except (SimulationError, WaveformError, MeasureError) as error:
        print(f"ring: failed: {error}", file=sys.stderr)
        return 1

    figures = {
        "fin_low_ghz": 4 * low / 1e9,
        "fin_high_ghz": 4 * high / 1e9,
        "overlap_pct": overlap,
        "supply_mhz_per_v": sensitivity / 1e6,
        "supply_ph0_mhz_per_v": buffered / 1e6,
        "buffer_delay_ps": buffer_delay * 1e12,
        "buffer_supply_ps_per_v": buffer_slope * 1e12,
        "band_hold_pct": hold_margin,
        "cpu_s": sweep_cpu + ripple_cpu + hold_cpu,
    }
    for band, gain in enumerate(gains):
        figures[f"gain_band{band}_mhz_per_v"] = gain / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def pick(points, table, target):
    """Band whose curve passes target nearest mid-range, and the VCTRL there."""
    best = None
    for band in range(8):
        curve = table[band]
        valid = ~np.isnan(curve)
        if valid.sum() < 2 or not (curve[valid].min() <= target <= curve[valid].max()):
            continue
        order = np.argsort(curve[valid])
        vctrl = float(np.interp(target, curve[valid][order], points[valid][order]))
        distance = abs(vctrl - (VCTRL_LOW + VCTRL_HIGH) / 2)
        if best is None or distance < best[2]:
            best = (band, vctrl, distance)
    if best is None:
        raise MeasureError(f"no band reaches {target / 1e6:.0f} MHz")
    return best[0], best[1]


if __name__ == "__main__":
    sys.exit(main())
