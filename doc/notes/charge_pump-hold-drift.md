# VCTRL drift with the pump held

## Bench

The hold bench (`benches/hold.py`) holds the charge pump closed (HOLD asserted, no window, ICP code 1) with its filter and with the whole ring on VCTRL, biased from an undriven receiver. VCTRL starts at the 0.85 V preset from the operating point, and the run lasts 25 us. The figure is the largest change of VCTRL over any 10 us after the first 2 us, converted to a share of the ring frequency by the ring gain that the same bench measures first. That gain comes from one free-running staircase of the reduced deck in band 3 at 0.83, 0.85 and 0.87 V. Because the bands switch capacitance, the relative gain (gain over frequency) hardly depends on the band, so band 3 serves at every corner. The limit is the architecture's: the ring within 0.1% of its frequency for 10 us.

The deck sets reltol to 1e-6 and vntol to 1 nV, so that microvolts on VCTRL are resolved. A run at ss with reltol of 1e-8 gave the same drift to the last digit printed. The ring is not kicked, and it stays at rest through the run, so the 25 us cost about a second. The kit's MOSFET models carry no gate leakage (igcmod is 0), so the ring's gates load VCTRL with their capacitance alone, and the drift comes from the pump's junctions and switches.

## Results

The tt and ff runs set the bench's environment by hand with the corner headers that signoff writes (schematic, commit 14e74a0). At ss the bench was also run by `signoff sim signoff/alnyx.toml hold --corner ss` (commit 89e91ce), which gave the same drift and gain and met the pump_hold row in 13.2 s of CPU.

| Corner | Ring gain (MHz/V) | Ring (MHz) | Worst 10 us drift (uV) | Frequency change (%) | CPU (s) |
|---|---|---|---|---|---|
| tt, 27 C | -862.5 | 414.2 | +0.20 | 4.1e-5 | 17.7 |
| ss, 125 C | -618.7 | 290.9 | +0.40 | 8.6e-5 | 15.9 |
| ff, -40 C | -1180.9 | 655.8 | +0.42 | 7.5e-5 | 21.9 |

At ss and 125 C the drift is 0.4 uV over 10 us on 5 pF, a leakage of about 0.2 pA. The row is met with a margin of about a thousand at every corner. Note that the ff corner is cold, so the hot leakage is held only by the ss run. The bench's CPU of about 20 s a corner is within the share of the block testbench line.
