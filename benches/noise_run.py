#!/usr/bin/env python3
# Random-jitter estimate bench

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alnyx.measure import MeasureError  # noqa: E402
from alnyx.noise import NoiseError, estimate, worst  # noqa: E402
from alnyx.spice import Corner, SimulationError  # noqa: E402
from alnyx.waves import WaveformError  # noqa: E402


def say(text):
    print(f"noise: {text}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Alnyx added random jitter, estimated from the ISF and .noise")
    parser.add_argument("--fin", type=float, nargs="+", default=[1.2e9, 1.6e9], help="input frequencies in Hz")
    parser.add_argument("--lock-pct", type=float, default=2.0,
                        help="full lock width in percent of the input frequency (default: the specification's minimum)")
    parser.add_argument("--track-bw", type=float, default=2e6,
                        help="tracking bandwidth in Hz (default: the specification's maximum)")
    parser.add_argument("--band", type=int, default=None, help="ring band, found by a search when left out")
    parser.add_argument("--kicks", type=int, default=24)
    parser.add_argument("--folder", default="build/noise")
    args = parser.parse_args()

    corner = Corner.from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", args.folder))
    folder.mkdir(parents=True, exist_ok=True)
    say(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, schematic")
    say(f"assumed, not measured here: full lock width {args.lock_pct:g}% of the input frequency, "
        f"tracking bandwidth {args.track_bw / 1e6:g} MHz")
    say("random jitter is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient")

    results = []
    try:
        for fin in args.fin:
            half_lock = args.lock_pct / 100 * fin / 2
            say(f"fin {fin / 1e9:g} GHz, injection corner {half_lock / 1e6:.1f} MHz")
            results.append(
                estimate(corner, folder, fin, half_lock, args.track_bw, band=args.band, kicks=args.kicks,
                         say=lambda text: say(f"  {text}"))
            )
    except (NoiseError, SimulationError, WaveformError, MeasureError) as error:
        print(f"noise: failed: {error}", file=sys.stderr)
        return 1

    figures = {"rj_ps": worst(results).rj_ps}
    for result in results:
        figures.update(result.figures())
    figures["cpu_s"] = sum(result.cpu_s for result in results)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
