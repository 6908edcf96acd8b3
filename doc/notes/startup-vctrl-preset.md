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

The charge pump has a PRESET input that switches a divider of thirteen equal high-sheet poly units across the supply, seven above VCTRL and six below, through a 6/0.5 um PMOS and a 3/0.5 um NMOS switch. With PRESET high VCTRL is driven to about 0.45 VDD through about 8 kohm. With PRESET low both ends of the divider float and only the switches' leakage reaches VCTRL. The top level has a PRESET port that feeds it. The model bench measures the preset at each corner, surveys every band there, as the logic's band search counts them, and uses it as the model's `vctrl_preset`.

The level sets the band that calibration picks at each corner, and the loop bench's whole deck agrees with the model bench's fit in some bands and not in others, so four levels were tried before the one kept. Each was run with `signoff sim signoff/alnyx.toml model --corner CORNER` and `loop --corner CORNER` on the schematic.

| Attempt | Preset at tt, ss, ff (V) | Result |
|---|---|---|
| five units above and four below, bands surveyed at 0.8 V | 0.778, 0.746, 0.814 | at ss the calibration chose band 3 at 1.2 GHz with VCTRL at 0.743 V and band 2 at 1.6 GHz at 0.686 V, below the band curves (0.75 to 1.0 V), and the model bench failed because band 3 could not reach 0.3% fast of its centre |
| four above and four below, bands surveyed at the preset | 0.870, 0.833, 0.912 | every model row met, but at ff the calibration moved to band 4 at 1.6 GHz, where the whole deck's blend lag at the centre lies about 18 ps from the model bench's fit, so the settling run and one ten-cycle run corrected the wrong way and `lock_corners` failed at ff |
| five above and four below, band curves from 0.65 V | 0.778, 0.746, 0.814 | `tracking_lock` at ss rose to 2.30 us in band 2 at 1.6 GHz, and the loop bench stopped, because the behavioural ring took exactly six curve points |
| seven above and six below, bands surveyed at the preset | 0.811, 0.775, 0.849 | every loop and model row met at tt and ff, but at ss the calibrated centre at 1.2 GHz lay at 0.741 V, below the band curve, and the model's hand-over could not place VCTRL 0.3% fast of it |
| the same, with the hand-over extending the band curve along its end segment, as the model's ring already does | 0.811, 0.775, 0.849 | see below |

A ratio of the supply cannot give the same bands as the earlier assumed 0.8 V at both ss and ff, because the ff preset is about 1.09 times the ss one. Seven units over six keeps band 1 at ss and 1.6 GHz (the band in use before) and band 3 at tt, and moves ff from band 7 to band 6 at 1.6 GHz. A further point at 0.7 V on the band curves also covered the ss centre, but at ff it moved the model's centring at 1.2 GHz to a lock width of 9 counts and a closing count of -17, so the curves keep their points from 0.75 V and the hand-over extends them instead. The behavioural ring takes the six points of the curve around the calibrated VCTRL, which allows a longer curve later.

The block testbench at tt (`make tb-charge_pump` run in a folder with the benches' .spiceinit) gives a preset of 0.811 V, reached within 10 mV 200 ns after a start at VDD, a step of +2.4 mV when PRESET is released with HOLD set, and 52 uA from the supply while PRESET is high.

After the fix the ring runs with VCTRL in its range in every run of the bench's grid (`make startup-grid`, schematic, with the circuits and bench of commit d0a2b22).

| Corner | Ramp | VCTRL at the end (V) | Ring (MHz) | CPU (s) |
|---|---|---|---|---|
| tt, 27 C | 10 ns, 1 us | 0.868, 0.830 | 604, 662 | 31, 132 |
| ss, 125 C | 10 ns, 1 us | 0.881, 0.805 | 436, 520 | 22, 101 |
| ss, -40 C | 10 ns, 1 us | 0.853, 0.784 | 239, 345 | 21, 76 |
| ff, -40 C | 10 ns, 1 us | 0.874, 0.862 | 876, 911 | 85, 245 |
| ff, 125 C | 10 ns, 1 us | 0.892, 0.874 | 918, 942 | 44, 182 |

After the 10 ns ramp at tt VCTRL falls below 1.1 V 49 ns after the ramp ends, and stage 1 swings by over 200 mV from 61 ns. VCTRL is still settling from above at the end of each run, so the ring there runs slower than it will at the preset. During the 1 us ramp at tt VCTRL follows VDD up to about 0.66 V, while neither switch conducts, then falls to 0.28 V near VDD 1.1 V, because the NMOS switch turns on at a lower supply than the PMOS switch. The ring runs fast there, and VCTRL returns toward the preset as the supply completes.

The pump hold bench gives 1.6e-6, 4.4e-3 and 1.6e-4 % at tt, ss and ff (CI run of commit d0a2b22), against 4.4e-5, 9.2e-5 and 8.2e-5 % without the divider. At ss and 125 C the switches leak about 10 pA into VCTRL, about fifty times the pump's own leakage, and the row keeps a margin of over twenty.

## A curve point beside the preset at ff

Surveying at the preset put a point of every band curve at 0.8486 V at ff, 1.4 mV from the 0.85 V detail point (model bench, CI run of commit d0a2b22). The short segment between them carried mostly the two runs' error: band 6 rose by 0.3 MHz over it, about 0.2 GHz/V, against 0.79 GHz/V on the next segment, and the loop bench's behavioural ring took the same points. A detail point within 20 mV of the preset now moves to 0.8 V, so only ff changed. In the CI run of commit a13efab ff gives tracking lock 0.44 and 0.37 us (0.48 and 0.43 before), tracking bandwidth 0.963 and 0.796 MHz, random jitter 1.68 and 1.98 ps at 1.6 and 1.2 GHz, and model agreement 7.5% (8.1% before), all met; tt and ss kept their points and figures.

## Cost of the bench

A transient of the whole top level with the ring running takes 20 to 40 ms a time point. On a scratch deck of the top level with an earlier sizing of the divider (units of 3 um), a 1 us ramp at tt with the project's tolerances took 294 s for 31,612 points. With reltol of 5e-3 and the default charge tolerance the same run took 115 s for 6,506 points, and VCTRL at 400, 500, 600, 800, 1000 and 1080 ns agreed with the tight run to 1 mV, so the bench takes those tolerances. The 1 us ramps still cost 75 to 250 s each, so CI runs the 10 ns ramp at every corner and at its other temperature extreme, and the 1 us ramp at tt. `make startup-grid` runs both ramps at all five conditions.

A charge of 0.04 fC into stage 1 every 10 ns stands for the device noise that starts a ring in silicon, because the transient is noiseless. It gives about 1 mV on the node. Before the fix the same kick left the stopped ring at rest.

In the CI run of commit d0a2b22 the startup row was met at every corner. The bench took 235, 62 and 165 s of CPU at tt, ss and ff beside the rest of CI.
