#!/usr/bin/env python3
# Ring tuning bench

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alnyx.measure import MeasureError, crossings  # noqa: E402
from alnyx.spice import Corner, SimulationError, run_deck  # noqa: E402
from alnyx.tuning import band_overlap_pct, coverage, gain_at, supply_sensitivity  # noqa: E402
from alnyx.waves import WaveformError, read_table  # noqa: E402

# The low-threshold loads keep the ring running to 1.1 V at tt, and the wider range
# lets a band hold its frequency from 1.71 to 1.89 V
VCTRL_LOW = 0.60
VCTRL_HIGH = 1.10
VCTRL_STEP = 0.05
RING_LOW = 300e6
RING_HIGH = 400e6
FREE_RUN = 30e-9
STEP = 20e-12


def say(text):
    print(f"ring: {text}", flush=True)


def ring_deck(corner, netlist, body, control):
    """The ring with its receiver, bias and eight phase buffers, VCTRL from the bench."""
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
Xring rxp vcm inj_en band0 band1 band2 vctrl nbias s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 ring
Vinj_en inj_en 0 0
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0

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


def band_levels(corner, band):
    return "\n".join(f"alter vband{bit} dc = {corner.vdd * (band >> bit & 1):g}" for bit in range(3))


def sweep(corner, netlist, folder):
    """Free-running frequency for every band over the VCTRL range."""
    points = np.round(np.arange(VCTRL_LOW, VCTRL_HIGH + 1e-9, VCTRL_STEP), 3)
    body = f"Vdd vdd 0 {corner.vdd:g}\nVvctrl vctrl 0 {points[0]:g}"
    table = np.full((8, points.size), np.nan)
    cpu = 0.0
    for band in range(8):
        control = [band_levels(corner, band)]
        for index, vctrl in enumerate(points):
            control += [
                f"alter vvctrl dc = {vctrl:g}",
                f"tran {STEP:g} {FREE_RUN:g} 0 {STEP:g}",
                f"wrdata b{band}_{index}.txt v(ph0)",
                "destroy all",
            ]
        outputs = [f"b{band}_{index}.txt" for index in range(points.size)]
        cpu += run_deck(ring_deck(corner, netlist, body, "\n".join(control)), folder, f"band{band}", outputs)
        for index, name in enumerate(outputs):
            wave = read_table(folder / name, required=["v(ph0)"])
            edges = crossings(wave["time"], wave["v(ph0)"], corner.vdd / 2, hysteresis=0.3)
            edges = edges[edges > FREE_RUN / 2]
            if edges.size >= 3:
                table[band, index] = (edges.size - 1) / (edges[-1] - edges[0])
        shown = ", ".join("-" if np.isnan(f) else f"{f / 1e6:.0f}" for f in table[band])
        say(f"band {band} (MHz over VCTRL {VCTRL_LOW} to {VCTRL_HIGH} V): {shown}")
    return points, table, cpu


def ripple_run(corner, netlist, folder, band, vctrl, amplitude=0.02, frequency=10e6, cycles=3):
    """Ring frequency under supply ripple, with VCTRL on the filter capacitor to VDD.

    The ring's own figure is taken at the differential zero crossings of stage 1,
    because the phase buffer's delay also moves with the supply and belongs to its
    own budget line. The figure at PH0 is returned beside it.
    """
    stop = cycles / frequency + 50e-9
    body = "\n".join(
        [
            f"Vdd vdd 0 dc {corner.vdd:g} sin({corner.vdd:g} {amplitude:g} {frequency:g} 50n)",
            f"Vvctrl vset 0 {vctrl:.5f}",
            "Rvctrl vset vctrl 10meg",
            "Cfilter vctrl vdd 5p",
        ]
    )
    control = "\n".join(
        [
            band_levels(corner, band),
            f"tran {STEP:g} {stop:g} 0 {STEP:g}",
            "wrdata ripple.txt v(ph0) v(s1p) v(s1n)",
        ]
    )
    cpu = run_deck(ring_deck(corner, netlist, body, control), folder, "ripple", ["ripple.txt"])
    wave = read_table(folder / "ripple.txt", required=["v(ph0)", "v(s1p)", "v(s1n)"])

    # Ring nodes
    edges = crossings(wave["time"], wave["v(s1p)"] - wave["v(s1n)"], 0.0, hysteresis=0.1)
    ring = supply_sensitivity(edges[edges > 50e-9], frequency, amplitude)

    # Phase buffer output
    edges = crossings(wave["time"], wave["v(ph0)"], corner.vdd / 2, hysteresis=0.3)
    buffered = supply_sensitivity(edges[edges > 50e-9], frequency, amplitude)
    return ring, buffered, cpu


def band_hold(corner, netlist, folder, points, table, temps=(-40, 125), supplies=(1.71, 1.89)):
    """Margin by which a band chosen here still reaches its frequency at the range's extremes.

    For 300 and 400 MHz the band is chosen at this corner, then both ends of
    the VCTRL range are run at each temperature and supply extreme. The margin
    is the distance of the target inside that span, as a share of the target;
    a target outside gives a negative margin.
    """
    body = f"Vdd vdd 0 {corner.vdd:g}\nVvctrl vctrl 0 {VCTRL_LOW:g}"
    worst = float("inf")
    cpu = 0.0
    for target in (RING_LOW, RING_HIGH):
        band, _ = pick(points, table, target)
        control = [band_levels(corner, band)]
        outputs = []
        for temp in temps:
            for vdd in supplies:
                for end, vctrl in (("fast", VCTRL_LOW), ("slow", VCTRL_HIGH)):
                    name = f"hold_{target / 1e6:.0f}_{temp}_{vdd}_{end}.txt"
                    control += [
                        f"option temp={temp}",
                        f"alter vdd dc = {vdd:g}",
                        f"alter vvctrl dc = {vctrl:g}",
                        f"tran {STEP:g} {FREE_RUN:g} 0 {STEP:g}",
                        f"wrdata {name} v(ph0)",
                        "destroy all",
                    ]
                    outputs.append((name, temp, vdd, end))
        deck_name = f"hold_{target / 1e6:.0f}"
        text = ring_deck(corner, netlist, body, "\n".join(control))
        cpu += run_deck(text, folder, deck_name, [name for name, *_ in outputs])
        spans = {}
        for name, temp, vdd, end in outputs:
            wave = read_table(folder / name, required=["v(ph0)"])
            edges = crossings(wave["time"], wave["v(ph0)"], vdd / 2, hysteresis=0.3)
            edges = edges[edges > FREE_RUN / 2]
            # A ring that stops at the slow end covers every lower frequency
            value = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 3 else 0.0
            spans.setdefault((temp, vdd), {})[end] = value
        for (temp, vdd), span in spans.items():
            margin = 100.0 * min(span["fast"] - target, target - span["slow"]) / target
            say(
                f"band {band} for {target / 1e6:.0f} MHz at {temp} C, {vdd} V spans "
                f"{span['slow'] / 1e6:.0f} to {span['fast'] / 1e6:.0f} MHz, margin {margin:.1f}%"
            )
            worst = min(worst, margin)
    return worst, cpu


def write_curves(folder, points, table):
    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vctrl_v"] + [f"band{band}_mhz" for band in range(8)])
        for index, vctrl in enumerate(points):
            writer.writerow([f"{vctrl:g}"] + [f"{table[band, index] / 1e6:.3f}" for band in range(8)])


def main():
    parser = argparse.ArgumentParser(description="Alnyx ring tuning bench")
    parser.add_argument("--folder", default="build/ring")
    args = parser.parse_args()
    corner = Corner.from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", args.folder))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        say(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C")
        points, table, cpu = sweep(corner, corner.netlist, folder)
        write_curves(folder, points, table)
        low, high = coverage(table)
        overlap = band_overlap_pct(table, RING_LOW, RING_HIGH)
        gains = [gain_at(points, table[band], (VCTRL_LOW + VCTRL_HIGH) / 2) for band in range(8)]

        # Take the band and VCTRL that give 400 MHz for the ripple run
        band, vctrl = pick(points, table, RING_HIGH)
        say(f"ripple run in band {band} at {vctrl:.4f} V")
        sensitivity, buffered, ripple_cpu = ripple_run(corner, corner.netlist, folder, band, vctrl)
        hold_margin, hold_cpu = band_hold(corner, corner.netlist, folder, points, table)
    except (SimulationError, WaveformError, MeasureError) as error:
        print(f"ring: failed: {error}", file=sys.stderr)
        return 1

    figures = {
        "fin_low_ghz": 4 * low / 1e9,
        "fin_high_ghz": 4 * high / 1e9,
        "overlap_pct": overlap,
        "supply_mhz_per_v": sensitivity / 1e6,
        "supply_ph0_mhz_per_v": buffered / 1e6,
        "band_hold_pct": hold_margin,
        "cpu_s": cpu + ripple_cpu + hold_cpu,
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
