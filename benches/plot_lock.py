#!/usr/bin/env python3
# Lock-transient plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alnyx.measure import circular_mean_degrees, crossings, edge_phase_degrees, wrap_degrees  # noqa: E402
from alnyx.waves import read_table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot a closed-loop transient")
    parser.add_argument("table", help="loop.txt or settling.txt written by benches/loop.py")
    parser.add_argument("png")
    parser.add_argument("--title", default="Alnyx closed loop")
    args = parser.parse_args()

    print(f"plot_lock: reading {args.table}", flush=True)
    table = read_table(args.table, required=["v(ckp)", "v(ckn)", "v(sample)"])
    t = table["time"]
    inputs = crossings(t, table["v(ckp)"] - table["v(ckn)"], 0.0, hysteresis=0.02)

    # Take the ring's phase at stage 1 on the whole deck, or at PH0 where the ring is behavioural
    if "v(x1.s1p)" in table and "v(x1.s1n)" in table and "v(x1.vctrl)" in table:
        ring = crossings(t, table["v(x1.s1p)"] - table["v(x1.s1n)"], 0.0, hysteresis=0.05)
        vctrl = table["v(x1.vctrl)"]
    elif "v(ph0)" in table and "v(vctrl)" in table:
        level = 0.5 * (table["v(ph0)"].max() + table["v(ph0)"].min())
        ring = crossings(t, table["v(ph0)"], level, hysteresis=0.2)
        vctrl = table["v(vctrl)"]
    else:
        print(f"plot_lock: {args.table} holds neither stage 1 and VCTRL of the whole deck nor PH0 and VCTRL",
              file=sys.stderr)
        return 1
    times, phases = edge_phase_degrees(inputs, ring)
    final = circular_mean_degrees(phases[-100:])

    # Draw phase, VCTRL and sampler
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(times * 1e9, wrap_degrees(phases - final), ".", markersize=2)
    axes[0].axhspan(-10, 10, color="0.9")
    axes[0].set_ylabel("injection phase\nerror (deg)")
    axes[1].plot(t * 1e9, vctrl * 1e3)
    axes[1].set_ylabel("VCTRL (mV)")
    axes[2].plot(t * 1e9, table["v(sample)"])
    axes[2].set_ylabel("detector (V)")
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    print(f"plot_lock: wrote {args.png}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
