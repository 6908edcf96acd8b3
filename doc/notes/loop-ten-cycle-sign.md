# loop: the ten-cycle runs do not correct from both sides

## What failed

The settling run of the substitute locks and holds at tt, ss and ff, but at every corner at least one of the two ten-cycle runs on the whole deck moves VCTRL the wrong way, so `loop.locked` is 0 at all three. The ten-cycle runs start 0.3% slow and 0.3% fast of the centre that the model's calibration gives, with its band and trim code. The slow run must move VCTRL down (the ring gain is negative, -755 to -798 MHz/V), and the fast run up.

| Corner | Trim | Settling run, settled at (% from the centre) | Slow run, packets of the right sign | Fast run, packets of the right sign |
|---|---|---|---|---|
| tt | 139 | locked, VCTRL settled after 493 ns, +0.46% | 3 of 10 | 6 of 10 |
| ss | 154 | locked, VCTRL settled after 811 ns, +0.12% | 10 of 10 | 1 of 10 |
| ff | 102 | locked, VCTRL settled after 156 ns, +0.19% | 0 of 10 | 10 of 10 |

Every PH output counted one edge per four input cycles over the ten cycles in all six runs. The figures come from `signoff sim signoff/alnyx.toml loop --corner tt` (ss, ff) on the schematic. A packet was 27 to 58 uV, against the 29 to 48 uV of a code-1 packet that the model bench's pump run gives at the same corners.

## Cause

The ten-cycle runs show where the whole deck's tracking sampler flips with the model's trim code. At ss every packet after the first goes down from both starts, so the flip lies fast of +0.3%. At ff every packet goes up from the slow start and the fast run corrects, so the flip lies slow of -0.3%. At tt the decisions change between packets in both runs, so there the flip lies close to both starts as far as these runs can resolve.

With its own calibration the model puts the flip 0.26% (tt), 0.19% (ss) and 0.15% (ff) fast of the centre, from the fitted lag, slope and flop threshold at the trim code found, so even the model leaves the fast start only 0.04 to 0.15% beyond the flip. The model takes the ring's PH0 lag from the model bench's reduced deck, where every tap carries the same 19.3 fF, and the flop's threshold from the flop driven through 1 kohm with 50 ps edges. The settling run compares the same two quantities and settles 0.12 to 0.46% fast of the centre. On the whole deck the taps carry their own loads (the presence samplers, the divider and the balancing capacitors) and the clock buffers' own edges, and 0.3% of detune is only about 0.6 ps at the fitted slope of 1.9 to 2.2 ps/%. A difference of about 1 ps between the model's two fits and the whole deck therefore moves the flip past 0.3%. This is the same detector offset that the sampler bench's centred_offset row measures on the reduced deck.

## Whole-deck flip

A run of the whole deck with the pump held at the model's centre VCTRL and the code that the block runs put at the centre, with the input ramped 2% either side of the centre and back (80 ns a ramp after 110 ns in lock), located the whole deck's flip at 1.6 GHz. The lag is read at the TAP nets on every ring cycle, and the flip is the lag on the cycles where SAMPLE changes.

| Corner, code | Flip, block runs | Flip, whole deck | PH0 lag at the centre, block runs / whole deck | Lag slope near the centre, block runs / whole deck |
|---|---|---|---|---|
| tt, 136 | -0.04% | -0.56% | 3.45 / 3.99 ps | 1.91 / 0.90 ps/% |
| ss, 152 | 0.00% | +1.12% | 6.77 / 7.75 ps | 2.00 / 1.59 ps/% |
| ff, 100 | -0.03% | +0.47% | -2.52 / -1.87 ps | not fitted / 1.32 ps/% |

At tt the flop's own flip agrees with the block runs within 0.03 ps, and the difference lies in the ring's lag, which on the whole deck is later at the centre and half as steep near it. At ss the flop's flip differs by 2.4 ps as well. The tracking flop's threshold also rises by about 1 ps over the first 100 ns after a run starts, with the ring already settled, so the ten-cycle runs, which release the pump after 30 ns, decide inside that settling.

## Fit in place

Fitting the ring's lag and the flop's flip from that whole-deck run, in place of the block runs, was tried at 1.6 GHz. It moved the model's codes towards the whole deck's, and at tt both ten-cycle runs then moved VCTRL the right way on average (6 and 7 packets of 10 of the right sign, means -15.7 and +22.2 uV), but at ss and ff every packet of both runs still moved VCTRL up. At 0.90 ps/% the 0.3% start is only 0.27 ps of lag, about the flop's aperture and the 0.31 ps between the flips of the two ramps, and the trim step still came from the driven flop, so the code picked at ss lay seven codes from the measured one. The run cost 175 to 274 s of CPU, in the model bench and again in the loop bench, which put every corner of the loop bench over 900 s. It was not adopted. These figures come from `signoff sim signoff/alnyx.toml loop --corner tt` (ss, ff) and `model --corner tt` with that fit, on the schematic.

## Status

CI keeps the whole-transistor loop at tt, where it locks, and runs the substitute at ss and ff, where `lock_corners` stays pending. What is needed is a centring that the whole deck agrees with to about 0.2 ps: the flop's threshold settled before the decision (the trim bias is slow, see the design note on the trim's settling), the in-place fit taken at the chosen code and its neighbours so that the real trim step enters it, the ten-cycle runs started after the flop has settled, and a detector with more slope near the centre.

## Start of the ten-cycle runs

With the pump held for 12 ns, the first packet of both ss runs went up whatever the detune. The PH0 lag on the PH7-PH1 midpoint was still 1 ps above its final value 20 ns after the kick and settled by 30 ns, so the pump is now held for 30 ns.
