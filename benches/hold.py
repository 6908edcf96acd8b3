#!/usr/bin/env python3
# Charge pump hold bench

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alnyx.hold import HOLD_WINDOW, drift_pct, worst_drift  # noqa: E402
from alnyx.lockedge import VCTRL_MID, Setup, free_frequencies  # noqa: E402
from alnyx.measure import MeasureError  # noqa: E402
from alnyx.spice import Corner, SimulationError, run_deck  # noqa: E402
from alnyx.waves import WaveformError, read_table  # noqa: E402

GAIN_BAND = 3
GAIN_STEP = 0.02
HOLD_TIME = 25e-6
SETTLE = 2e-6


def say(text):
    print(f"hold: {text}", flush=True)


def hold_deck(corner, output):
    """The pump with HOLD asserted, its filter, and the ring on VCTRL with the undriven receiver for bias."""
    vdd = corner.vdd
    return f"""* Alnyx pump hold at {corner.name}
.include {corner.header}
.include {corner.netlist}
.option method=trap
* Resolve microvolts on VCTRL, far below the default relative tolerance of 0.8 V.
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

Vdd vdd 0 {vdd:g}
Vss vss 0 0
Ibias vdd ibias 20u

* pads at mid-rail through the source impedance
Vmid mid 0 0.9
Rckp mid ckp 50
Rckn mid ckn 50
Xrx ckp ckn ibias rxp rxn vcm nbias vdd vss cml_rx

* register levels: band {GAIN_BAND}, injection gated off, pump held with no window and its preset released, ICP code 1
Vhigh high 0 {vdd:g}
Rhigh high highr 1k
Rlow low 0 1k
Xring vcm vcm low highr highr low vctrl nbias s1p s1n s2p s2n s3p s3n s4p s4n vbn vdd vss ring
Xcp low highr low highr low low low highr low nbias vctrl vdd vss charge_pump
Cw_vctrl vctrl vss 15f $ 100 um pump to ring

* Start VCTRL at mid-range, released by the operating point
.ic v(vctrl)={VCTRL_MID:g}

.control
set num_threads=1
save v(vctrl) v(s1p) v(s1n)
tran 20n {HOLD_TIME:.6e} 0 100n
wrdata {output} v(vctrl) v(s1p) v(s1n)
quit
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description="Alnyx charge pump hold bench")
    parser.add_argument("--folder", default="build/hold")
    args = parser.parse_args()
    try:
        corner = Corner.from_environment()
        folder = Path(os.environ.get("SIGNOFF_DIR", args.folder))
        say(f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C")

        # Measure the ring gain around the preset in one free-running staircase
        setup = Setup(corner, corner.netlist, folder, 1.6e9)
        vctrls = [VCTRL_MID - GAIN_STEP, VCTRL_MID, VCTRL_MID + GAIN_STEP]
        hz = free_frequencies(setup, vctrls, "gain", bands=[GAIN_BAND] * 3)
        gain = (hz[2] - hz[0]) / (vctrls[2] - vctrls[0])
        say("free-running ring in band " + f"{GAIN_BAND}: " + ", ".join(
            f"{v:.3f} V {f / 1e6:.2f} MHz" for v, f in zip(vctrls, hz)) + f", gain {gain / 1e6:.1f} MHz/V, {setup.cpu:.1f} s CPU")

        # Hold the pump and record VCTRL
        say(f"holding VCTRL for {HOLD_TIME * 1e6:g} us")
        cpu = run_deck(hold_deck(corner, "hold.txt"), folder, "hold", outputs=["hold.txt"])
        table = read_table(folder / "hold.txt", required=["v(vctrl)", "v(s1p)", "v(s1n)"])
        t = table["time"]
        if t[-1] < HOLD_TIME * (1 - 1e-6):
            raise SimulationError(f"the hold run stopped at {t[-1] * 1e6:.2f} us")
        ring_swing = float(np.ptp(table["v(s1p)"][t > SETTLE] - table["v(s1n)"][t > SETTLE]))
        drift_v, start = worst_drift(t, table["v(vctrl)"], SETTLE, HOLD_WINDOW)
        drift = drift_pct(drift_v, gain, hz[1])
        say(f"VCTRL {table['v(vctrl)'][0]:.6f} V at the start, {table['v(vctrl)'][-1]:.6f} V after {t[-1] * 1e6:g} us, "
            f"worst {HOLD_WINDOW * 1e6:g} us drift {drift_v * 1e6:+.2f} uV from {start * 1e6:.2f} us, "
            f"ring at rest ({ring_swing * 1e3:.3f} mV of stage 1 swing), {cpu:.1f} s CPU")
    except (SimulationError, WaveformError, MeasureError) as error:
        print(f"hold: failed: {error}", file=sys.stderr)
        return 1

    figures = {
        "drift_pct": abs(drift),
        "drift_uv": drift_v * 1e6,
        "gain_mhz_per_v": gain / 1e6,
        "ring_mhz": hz[1] / 1e6,
        "cpu_s": setup.cpu + cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
