# Power-up left VCTRL at VDD

## What failed

The startup bench (`benches/startup.py`) powers the whole schematic top level up from a VDD ramp with no initial condition. The register inputs sit at the logic's reset codes (HOLD 1, INJ_EN 0, BAND 0, TRIM 128, ICP 1, PRESET 1) and rise with the supply, IBIAS rises to 20 uA with it, the pads are held at 0.9 V through 50 ohm a leg, and every PH output carries 150 fF. Before the fix, with 10 ns and 1 us ramps at every corner and at its other temperature extreme (`signoff sim signoff/alnyx.toml startup` on commit cf9e998, schematic), VCTRL ended within 15 mV of VDD in every run and the ring never started.

| Corner | Ramp | VCTRL at the end (V) |
|---|---|---|
| tt, 27 C | 10 ns, 1 us | 1.787, 1.787 |
| ss, 125 and -40 C | 10 ns | 1.698, 1.699 |
| ss, 125 and -40 C | 1 us | 1.698, 1.699 |
| ff, -40 and 125 C | 10 ns | 1.874, 1.875 |
| ff, -40 and 125 C | 1 us | 1.874, 1.875 |

## Cause

The 5 pF filter returns to VDD, so VCTRL follows VDD up. Only the ring's load gates and the charge pump touch VCTRL. Every pump packet needs WIN from the divide-by-eight, which the ring clocks, so nothing can pull VCTRL down while the ring is stopped. The logic's PRESET output had no port or device in the top level. Every other transistor bench starts VCTRL from an initial condition, and the loop model applies PRESET to VCTRL directly, so no bench had seen this.

## Fix

The charge pump has a PRESET input that switches a divider of eight equal high-sheet poly units across the supply, four above VCTRL and four below, through a 6/0.5 um PMOS and a 3/0.5 um NMOS switch. With PRESET high VCTRL is driven to about 0.48 VDD through about 6 kohm. With PRESET low both ends of the divider float and only the switches' leakage reaches VCTRL. The top level has a PRESET port that feeds it.

The first sizing had five units above VCTRL and four below, which held VCTRL at 0.778, 0.746 and 0.814 V at tt, ss and ff. At ss the model bench's calibration then chose band 3 at 1.2 GHz with VCTRL at 0.743 V and band 2 at 1.6 GHz with VCTRL at 0.686 V, below the 0.75 to 1.0 V over which the bench measures its band curves, and the bench failed because band 3 could not reach 0.3% fast of its centre (`signoff sim signoff/alnyx.toml model --corner ss`, schematic). The fine step moves VCTRL by up to half a band's spacing from the preset, about 55 mV at ss and 400 MHz, and the lock edges lie about 25 mV further, so the preset must lie within about 0.83 to 0.92 V at every corner. The equal split holds 0.870, 0.833 and 0.912 V at tt, ss and ff in a DC run of the divider alone.

The block testbench at tt (`make tb-charge_pump` run in a folder with the benches' .spiceinit) gives a preset of 0.871 V, reached within 10 mV 177 ns after a start at VDD, a step of +2.7 mV when PRESET is released with HOLD set, and 60 uA from the supply while PRESET is high. The model bench measures the preset at each corner and uses it as the model's `vctrl_preset`.

After the fix the ring runs with VCTRL in its range in every run of the bench's grid (`make startup-grid`). After the 10 ns ramp at tt VCTRL falls below 1.1 V 39 ns after the ramp ends, and stage 1 swings by over 200 mV from 63 ns. During the 1 us ramp at tt VCTRL follows VDD up to about 0.66 V, while neither switch conducts, then falls to 0.23 V near VDD 1.1 V, because the NMOS switch turns on at a lower supply than the PMOS switch. The ring runs fast there, and VCTRL returns to the preset as the supply completes.

The pump hold bench gives 1.6e-6, 4.4e-3 and 1.6e-4 % at tt, ss and ff (schematic, before the CI run), against 4.4e-5, 9.2e-5 and 8.2e-5 % without the divider. At ss and 125 C the switches leak about 10 pA into VCTRL, about fifty times the pump's own leakage, and the row keeps a margin of over twenty.

## Cost of the bench

A transient of the whole top level with the ring running takes 20 to 40 ms a time point. On a scratch deck of the top level with an earlier sizing of the divider (units of 3 um), a 1 us ramp at tt with the project's tolerances took 294 s for 31,612 points. With reltol of 5e-3 and the default charge tolerance the same run took 115 s for 6,506 points, and VCTRL at 400, 500, 600, 800, 1000 and 1080 ns agreed with the tight run to 1 mV, so the bench takes those tolerances. The 1 us ramps still cost 100 to 280 s each, so CI runs the 10 ns ramp at every corner and at its other temperature extreme, and the 1 us ramp at tt. `make startup-grid` runs both ramps at all five conditions.

A charge of 0.04 fC into stage 1 every 10 ns stands for the device noise that starts a ring in silicon, because the transient is noiseless. It gives about 1 mV on the node. Before the fix the same kick left the stopped ring at rest.
