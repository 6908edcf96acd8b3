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

The lock run now also saves stage 3, and for stages 1 to 3 it fits the common mode over the held segment with its mean and its 2nd, 4th, 6th and 8th harmonics of the ring rate, referred to the blend's rising crossing. The latch runs add that ripple to each stage's drive, locked to their own receiver at the lag that the lock run held, and the fitted ring adds it to its stage outputs. The latch's flip at the middle code moved as follows (model bench, schematic, commit af2af6b against the runs of commit dddf214).

| Corner | Flip at code 128 before (ps) | After (ps) |
|---|---|---|
| tt | +44.75 | -2.60 |
| ss | +26.26 | -31.30 |
| ff | +54.44 | +12.56 |

At tt the new fit puts the flip at -28.9 ps for code 156, inside the bracket of -49.4 to -17.6 ps that the whole deck gave.
