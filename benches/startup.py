#!/usr/bin/env python3
# Power-up bench

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alnyx.lockedge import THERMOMETER, THERMOMETER_OHMS, THERMOMETER_TC, header_at, thermometer_celsius  # noqa: E402
from alnyx.measure import MeasureError  # noqa: E402
from alnyx.modelbench import BenchError, subckt_ports  # noqa: E402
from alnyx.spice import Corner, SimulationError, run_deck  # noqa: E402
from alnyx.startup import RESET_CODES, judge, register_bits  # noqa: E402
from alnyx.waves import WaveformError, read_table  # noqa: E402

TOP = ROOT / "circuits" / "alnyx.spice"

# The other temperature extreme of each corner, at its process and supply
CROSSING = {"ss": -40.0, "ff": 125.0}

FAST_RAMP = 10e-9
SLOW_RAMP = 1e-6

# Give VCTRL 120 ns from VDD after a fast ramp, and the judged 25 ns full supply after a slow one
FIRST_STOP = 130e-9
AFTER_RAMP = 30e-9
MAX_STEP = 0.5e-9
KICK_PERIOD = 10e-9
SAVE = ["v(x1.vctrl)", "v(x1.s1p)", "v(x1.s1n)", "v(ph0)"]


def say(text):
    print(f"startup: {text}", flush=True)


def stop_time(ramp):
    return max(FIRST_STOP, ramp + AFTER_RAMP)


def deck(corner, header, ports, ramp, temp, output):
    """The top level powered up from a VDD ramp with no initial condition."""
    vdd = corner.vdd
    bits = register_bits(ports)
    nets, sources, loads = [], [], []
    for port in ports:
        name = port.lower()
        if port == "VDD":
            nets.append("vdd")
        elif port == "VSS":
            nets.append("0")
        elif port in bits:
            nets.append(name)
            level = f"pwl(0 0 {ramp:.4e} {vdd:g})" if bits[port] else "0"
            sources.append(f"V{name} {name} 0 {level}")
        else:
            nets.append(name)
            if re.fullmatch(r"PH\d", port):
                loads.append(f"Cload_{name} {name} 0 150f")
            elif port not in ("CKP", "CKN", "IBIAS"):
                loads.append(f"Cload_{name} {name} 0 5f")
    instance = "X1 " + " ".join(nets) + " alnyx"
    stop = stop_time(ramp)
    vectors = " ".join([*SAVE, THERMOMETER])
    return f"""* Alnyx power-up at {corner.name}, {temp:g} C, {ramp * 1e9:g} ns ramp
.include {header}
.include {corner.netlist}
.include {TOP}
.option method=trap
* The run asks only whether the ring starts, so it takes the default charge tolerance and a looser
* relative one. On a 1 us ramp at tt this took a fifth of the steps and left VCTRL within 1 mV.
.option reltol=5e-3 chgtol=1e-14

* Read the temperature back from a resistor with a known tempco
Vthermometer thermometer 0 1
Rthermometer thermometer 0 {THERMOMETER_OHMS:g} tc1={THERMOMETER_TC:g}

* supply and bias rising together
Vdd vdd 0 pwl(0 0 {ramp:.4e} {vdd:g})
Ibias vdd ibias pwl(0 0 {ramp:.4e} 20u)

* pads held at 0.9 V through 50 ohm a leg, no forwarded clock
Vmid mid 0 0.9
Rckp mid ckp 50
Rckn mid ckn 50

* register outputs in reset, rising with the supply
{chr(10).join(sources)}

{instance}

* output loads
{chr(10).join(loads)}

* A transient in ngspice is noiseless, so a charge of 0.04 fC into stage 1 every 10 ns stands
* for the device noise that starts a ring in silicon, about 1 mV on the node.
Ikick 0 x1.s1p pulse(0 2u {ramp:.4e} 5p 5p 15p {KICK_PERIOD:g})

.control
save {vectors}
tran 10p {stop:.4e} 0 {MAX_STEP:g}
wrdata {output} {vectors}
quit
.endc
.end
"""


def power_up(corner, ports, folder, ramp, temp):
    """One power-up run, judged over its last stretch."""
    name = f"up_{ramp * 1e9:g}ns_{temp:g}C"
    header = corner.header if temp == corner.temp else header_at(corner.header, temp, folder)
    output = f"{name}.txt"
    cpu = run_deck(deck(corner, header, ports, ramp, temp, output), folder, name, outputs=[output])
    table = read_table(folder / output, required=[*SAVE, THERMOMETER])
    t = table["time"]
    stop = stop_time(ramp)
    if t[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name}: the run stopped at {t[-1] * 1e9:.1f} ns")
    measured = thermometer_celsius(table[THERMOMETER][-1])
    if abs(measured - temp) > 0.5:
        raise SimulationError(f"{name}: the run is at {measured:.1f} C, not {temp:g} C")
    start = judge(t, table["v(x1.vctrl)"], table["v(x1.s1p)"] - table["v(x1.s1n)"], table["v(ph0)"], corner.vdd)
    say(f"{temp:g} C, {ramp * 1e9:g} ns ramp: {start.reason}, VCTRL {start.vctrl_v:.3f} V, "
        f"ring {start.ring_hz / 1e6:.1f} MHz, stage 1 swing {start.stage_swing_v * 1e3:.0f} mV, "
        f"PH0 {start.ph0_low_v:.2f} to {start.ph0_high_v:.2f} V, {cpu:.1f} s CPU")
    return start, cpu


def conditions(corner, grid=False):
    """Ramps and temperatures of the runs at a corner.

    The fast ramp runs at the corner and at its other temperature extreme.
    The slow ramp, whose ring runs for half a microsecond, runs at tt alone,
    or with grid at every corner and temperature.
    """
    temps = [corner.temp] + ([CROSSING[corner.name]] if corner.name in CROSSING else [])
    runs = [(FAST_RAMP, temp) for temp in temps]
    if grid:
        runs += [(SLOW_RAMP, temp) for temp in temps]
    elif corner.name == "tt":
        runs.append((SLOW_RAMP, corner.temp))
    return runs


def main():
    parser = argparse.ArgumentParser(description="Alnyx power-up bench")
    parser.add_argument("--grid", action="store_true", default=os.environ.get("ALNYX_STARTUP_GRID") == "1",
                        help="both ramps at every temperature of the corner")
    parser.add_argument("--folder", default="build/startup")
    args = parser.parse_args()
    figures = {"runs": [], "vctrl_v": [], "ring_mhz": []}
    cpu = 0.0
    try:
        corner = Corner.from_environment()
        folder = Path(os.environ.get("SIGNOFF_DIR", args.folder))
        ports = subckt_ports(TOP, "alnyx")
        if "PRESET" not in ports:
            say("the top level has no PRESET port, so nothing presets VCTRL")
        plan = conditions(corner, args.grid)
        say(f"corner {corner.name}, {corner.vdd:g} V, reset codes {RESET_CODES}, runs "
            + ", ".join(f"{ramp * 1e9:g} ns ramp at {temp:g} C" for ramp, temp in plan))
        for ramp, temp in plan:
            start, taken = power_up(corner, ports, folder, ramp, temp)
            cpu += taken
            figures["runs"].append(start.runs)
            figures["vctrl_v"].append(start.vctrl_v)
            figures["ring_mhz"].append(start.ring_hz / 1e6)
    except (SimulationError, WaveformError, MeasureError, BenchError) as error:
        print(f"startup: failed: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
