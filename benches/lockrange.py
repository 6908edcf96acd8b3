#!/usr/bin/env python3
# Lock-range bench

import argparse
import os
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import alnyx.lockedge  # noqa: E402
from alnyx.lockedge import GAIN_GUESS, VCTRL_MID, Setup, band_search, centre_vctrl, edges_at  # noqa: E402
from alnyx.measure import MeasureError  # noqa: E402
from alnyx.spice import Corner, SimulationError  # noqa: E402
from alnyx.waves import WaveformError  # noqa: E402


def say(text):
    print(f"lockrange: {text}", flush=True)


def netlist_kind():
    """Schematic unless signoff hands over an extracted netlist."""
    name = Path(os.environ.get("SIGNOFF_NETLIST", "")).name
    return "extracted" if "extract" in name or "rc" in name.split(".") else "schematic"


def main():
    parser = argparse.ArgumentParser(description="Alnyx lock-range bench")
    parser.add_argument("--fin", type=float, default=float(os.environ.get("SIGNOFF_FIN", 1.6e9)))
    parser.add_argument("--vin", type=float, default=0.2, help="differential input, V peak to peak")
    parser.add_argument("--folder", default="build/lockrange")
    args = parser.parse_args()

    # Run one simulation at a time, because signoff runs the two input frequencies side by side
    alnyx.lockedge.SLOTS = threading.BoundedSemaphore(1)

    try:
        corner = Corner.from_environment()
        folder = Path(os.environ.get("SIGNOFF_DIR", args.folder))
        setup = Setup(corner, corner.netlist, folder, args.fin, args.vin)
        say(f"corner {corner.name}, {args.fin / 1e9:g} GHz, {args.vin * 1e3:g} mVpp, schematic netlist {corner.netlist}")

        # Choose the band and centre VCTRL as the band search and fine step do
        setup.band, hz = band_search(setup)
        vctrl, curve = centre_vctrl(setup, VCTRL_MID + (hz - args.fin / 4) / GAIN_GUESS)
        say(f"band {setup.band}, centre {vctrl:.4f} V, gain {curve.gain(vctrl) / 1e6:.0f} MHz/V")

        # Find both edges with VCTRL held, as held by the pump, each to 0.4% (two points inside the survey's 1.2% bracket)
        low, high = edges_at(setup, vctrl, curve, sections=2)
    except (SimulationError, WaveformError, MeasureError) as error:
        print(f"lockrange: failed: {error}", file=sys.stderr)
        return 1

    say(f"lock edges {low:+.3f}% and {high:+.3f}% of the input from the free-running ring, {setup.runs} runs, "
        f"{setup.cpu:.0f} s CPU")
    figures = {
        "width_pct": high - low,
        "low_edge_pct": low,
        "high_edge_pct": high,
        "band": setup.band,
        "vctrl_v": vctrl,
        "cpu_s": setup.cpu,
    }
    say(f"figures from the {netlist_kind()} netlist")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
