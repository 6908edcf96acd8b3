#!/usr/bin/env python3
# Model bench runner

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alnyx.measure import MeasureError  # noqa: E402
from alnyx.model import ModelError  # noqa: E402
from alnyx.modelbench import BenchError, run  # noqa: E402
from alnyx.noise import NoiseError  # noqa: E402
from alnyx.spice import Corner, SimulationError  # noqa: E402
from alnyx.waves import WaveformError  # noqa: E402


def plain_corner(args, folder):
    """A corner for runs outside signoff, on the kit's library and the committed cells."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = folder / "header.spice"
    header.write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {args.lib}\n.temp {args.temp:g}\n")
    netlist = folder / "cells.spice"
    cells = ["cml_rx", "ring", "clkbuf", "bbpd", "ipd", "charge_pump", "div8", "repbuf"]
    netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in cells))
    return Corner(name=args.name or args.lib, header=header.resolve(), netlist=netlist.resolve(),
                  vdd=args.vdd, temp=args.temp)


def main():
    parser = argparse.ArgumentParser(description="Alnyx model bench")
    parser.add_argument("--folder", default="build/model")
    parser.add_argument("--lib", help="kit corner for a run outside signoff (tt, ss or ff)")
    parser.add_argument("--name", help="corner name for a run outside signoff, which picks its recorded receiver table")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args()

    if args.lib:
        folder = Path(args.folder)
        corner = plain_corner(args, folder)
    else:
        corner = Corner.from_environment()
        folder = Path(os.environ.get("SIGNOFF_DIR", args.folder))

    try:
        figures = run(corner, folder)
    except (SimulationError, WaveformError, MeasureError, ModelError, BenchError, NoiseError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1
    missing = figures.pop("missing", [])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for reason in missing:
        print(f"model: figure missing: {reason}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
