# loop: the detector follows the stages' common-mode ripple

## What failed

With the injection phase detector in the loop, the ten-cycle run started 0.3% fast of the model's centre moved VCTRL down, the same way as the run started 0.3% slow, at tt and ff (loop bench, commit e8b21e0). With the hold latch the same happened at ss: the slow start gave -44.8 uV against the model's -45.0 uV, and the fast start -44.9 uV (`signoff sim signoff/alnyx.toml loop --corner ss`, commit dddf214, schematic).

## How it was found

The ten-cycle runs and the settling run now print the blend lag of stages 1 and 2 on the receiver's falling crossing, read over the second half of the held settle, beside the lag that the model gives for the same detune and the latch's threshold at the run's trim code.

Two held runs of the whole deck at tt then located the whole deck's flip. The pump was held at the model's centre (band 3, 0.7838 V, trim 156), and the input frequency stepped through 30 ns plateaus around 1.6 GHz, from -0.6% to +0.6% in steps of 0.3% in the first run and at -2.5%, -1.5%, 0 and +1.5% in the second. Each plateau is read over its second half. The deck and its reading are scratch work outside the project tree, on the cells of commit dddf214.

| Input offset | Whole-deck blend lag (ps) | Model's lag (ps) | SAMPLE |
|---|---|---|---|
| -2.5% | -49.4 | -52.8 | low |
| -1.5% | -17.6 | -24.5 | high |
| -0.6% | +8.6 | +0.9 | high |
| 0 | +25.0 | +17.9 | high |
| +0.6% | +41.7 | +34.8 | high |
| +1.5% | +68.2 | +60.3 | high |

The latch fit put the flip at +18.4 ps of blend lag at code 156, so the model expected SAMPLE to change near the centre. The whole deck's flip lay between -49.4 and -17.6 ps instead, 36 to 68 ps earlier. Its ring lag ran about 7 ps above the model's at every plateau, with the same slope.

The detector's own nodes showed why. The master decides on its CML clock, which fell 62 ps after the receiver's crossing in the whole deck and in the latch runs alike. The blend inside the detector (BP less BN) crossed 70 to 74 ps after the outer equal blend of stages 1 and 2 in the whole deck, but 3 ps before it in the latch runs at code 128, where the trim accounts for only 26 ps of the difference. The whole deck's stage, receiver and PH2 waveforms were then replayed from pwl sources into one ipd cell alone. The replay put the inner blend 71 to 74 ps after the outer one and reproduced SAMPLE on both plateaus. With each stage's common mode held at its mean and its differential part kept, the inner blend moved to 27 to 29 ps and SAMPLE no longer changed between the plateaus.

## Cause

Stage 1's common mode carries 147 mV pp of ripple, 39 mV at twice and at four times the ring rate, because the injection switches its tail, and stages 2 and 3 carry 74 and 79 mV pp. The blend pairs' tails follow the common mode, so the share of current between the stage-1 and stage-2 pairs moves within the cycle and the inner blend crosses about 44 ps later than with a steady common mode. The latch runs drove the cell with sines on a fixed common mode, and the fitted ring did the same in the settling run, so the model, the latch fit and the settling run shared a flip that the real ring does not give.

## Fix

The lock run now also saves stage 3, and for stages 1 to 3 it fits each stage's difference with the odd harmonics of the ring rate up to the 11th and its common mode with the mean and the 2nd, 4th, 6th and 8th harmonics, all referred to the blend's rising crossing. The latch runs drive each cell copy with those waveforms through 100 ohm, the difference sliding along the ramp and the common-mode ripple locked to the copy's own receiver at the lag that the lock run held. The fitted ring of the settling run gives its stage outputs the same shapes and ripple, through 100 ohm, because through 1 kohm the detector's gate load delayed the blend that it reads by 7 to 9 ps in the settling runs at tt and ss.

At the same time the detector's cell gained cascoded tails (commit 4f8dc9b on the detector's branch, merged here), which hold its trim nodes still while the pair sources follow the ring's common-mode dip. The latch's flip at the middle code moved as follows (model bench, schematic).

| Corner | Sines, steady common mode (commit dddf214) | With the ripple (commit af2af6b) | Cascoded cell, stage shapes (commit 77b0445) |
|---|---|---|---|
| tt | +44.75 | -2.60 | +59.00 |
| ss | +26.26 | -31.30 | +54.48 |
| ff | +54.44 | +12.56 | +48.41 |

The cascoded trim is not linear. Its step was 1.88 ps a code from codes 16 either side of the middle, but 2.17 ps a code from codes 32 either side, and the calibration moves the code 6 to 49 codes from the middle. At commit 77b0445 the ten-cycle run at tt started 0.3% fast read a blend lag of +3.49 ps on the whole deck against a fitted threshold of +11.91 ps at code 153, and still moved VCTRL down, while the settling run on the fitted ring settled with the transistor detector at +3.65 ps. The latch runs therefore take the step from codes 32 either side of the middle again, over 190 ps of blend lag either side, which stays within a third of the input period.

## Reduced-deck loads

The reduced decks carried a dummy blend pair and a dummy hold clock pair on every stage, with their drains at VDD. The same lock run at tt with the top level's own detector in place of the dummies on stages 1 to 3 ran 0.30% slower with injection off (398.68 against 399.86 MHz) and read the blend 6.4 and 7.7 ps later at the two held points (scratch runs of the model bench's lock deck at tt, commit dddf214). That matched the 7 ps by which the whole deck's blend lag exceeded the model's at every plateau above. The reduced decks of the model bench and the noise estimate now carry the top level's detector at the middle code, clocked from their receiver and enabled from their PH2 tap, with the top level's dummy pairs and routes.

## Runs after the fix

`signoff sim signoff/alnyx.toml loop --corner X` on the schematic at commit 69ddf75, three corners side by side on 3 cores.

| Figure | tt | ss | ff |
|---|---|---|---|
| latch flip at code 128 (ps), trim step (ps a code) | +59.11, -2.162 | +54.41, -1.881 | +48.30, -2.440 |
| calibrated trim | 150 | 134 | 151 |
| settling run | locked, +0.054% from the centre | not locked, no toggles | locked, +0.252% |
| blend lag, slow start (ps), whole deck | +20.44 | +46.55 | +4.88 |
| blend lag, fast start (ps), whole deck | +3.74 | +32.83 | -28.20 |
| fitted threshold (ps) | +11.55 | +43.13 | -7.81 |
| packet, slow start (uV, model) | -55.7 (-56.3) | -44.4 (-45.1) | -68.9 (-71.5) |
| packet, fast start (uV, model) | +55.0 (+55.3) | +63.8 (+43.5) | +71.7 (+70.5) |
| model agreement (%) | 9.3 | 10.7 | 5.7 |
| bench CPU (s) | 638 | 580 | 780 |

Every ten-cycle run now corrects with the right sign and about one model packet, and the whole deck's flip lies between its two starts at every corner, on the side that the fitted threshold gives. The "model puts it at" lag that the runs print is referred to the calibrated VCTRL, which the centring sets at the midpoint of its lock edges rather than at the Adler centre of the lag fit, so it is offset from the whole deck's by 7 to 15 ps and serves only as a trend.

At ss the settling run still fails. Its detector read a blend lag of +48.4 ps as early over the whole run, 5 ps beyond the fitted threshold and 2 ps beyond the whole deck's slow start, which read as late, so VCTRL slewed up through the centre for all 1020 ns. The fitted ring's stage swing and common mode at ss lay within 0.02 V of the whole deck's, and its PH2 edge 26 ps earlier. The cause has not been isolated.

After the phase buffer's low-threshold predriver was merged (commit 09d9d34, 375.7 ps at ss on the buffer's own ring bench), the same bench gave the following, again three corners side by side.

| Figure | tt | ss | ff |
|---|---|---|---|
| calibrated trim | 146 | 134 | 147 |
| settling run | locked, +0.078% | not locked, no toggles | locked, +0.183% |
| packet, slow start (uV, model) | -55.5 (-56.3) | -44.3 (-45.1) | -68.8 (-71.5) |
| packet, fast start (uV, model) | +55.0 (+55.3) | +42.5 (+43.5) | +72.3 (+70.6) |
| model agreement (%) | 10.5 | 12.5 | 6.1 |
| bench CPU (s) | 642 | 585 | 793 |

lock_typical and lock_corners are met at tt and ff. At ss the settling run still reads +48.4 ps as early and never toggles.

## The slow corner with a longer settling run

A scratch run of the loop bench at ss with the settling run lengthened to 2.4 us (`python3 benches/loop.py loop --stop 2.4e-6` under `signoff sim` at commit f581796, schematic, not part of CI) locked. VCTRL settled after 1172 ns, 0.265% slow of the model's centre, and over the last 300 ns the detector toggled 26 times, the injection phase spread 0.15 degrees and VCTRL moved 0.11 mV peak to peak. The bench took 858 s of CPU, of which 444 s for the settling run. The detector read a blend lag of +52.8 ps over the hold window, against the fit's threshold of +43.2 ps, so in the settling run the transistor detector flips about 10 ps, or 0.26% of detune at ss, beyond the fit. The run of 1020 ns that the bench derives from the model's settling time ends before VCTRL reaches that point. Either the settling length must cover the detector's threshold error, or the cause of the 10 ps must be found and the fit corrected, before lock_corners can be met at ss.
