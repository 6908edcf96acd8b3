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

## Fix

None in the loop bench, which reports the miss. The trim that the ten-cycle runs start from would have to come from the whole deck's own flip, which is what the centring step finds on silicon, or the model bench's detector fit would have to measure the lag and the threshold with the whole deck's tap loads and buffer edges. Both belong to the model bench and the sampler bench.

## Start of the ten-cycle runs

With the pump held for 12 ns, the first packet of both ss runs went up whatever the detune. The PH0 lag on the PH7-PH1 midpoint was still 1 ps above its final value 20 ns after the kick and settled by 30 ns, so the pump is now held for 30 ns.
