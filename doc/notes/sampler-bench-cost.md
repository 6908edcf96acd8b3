# Sampler bench: CPU time

The sampler bench must show the untrimmed offset, the offset after centring, the drift after centring at both ends of the temperature range, the trim step and range, and where each presence sample crosses an input edge, at both input ends and every corner. CI allows it 480 s of CPU a corner for both input ends together. It does not meet that.

## Where the time goes

The run at tt and 1.6 GHz (`signoff sim signoff/alnyx.toml sampler --corner tt`, schematic) took 940 s of CPU in 21 runs. The reduced deck costs about 0.35 s of CPU a nanosecond with no sampling flop, 0.45 s with the tracking flop alone and 0.85 s with the three presence flops.

| Step | Runs | CPU s |
|---|---|---|
| band search, 8 plateaus of 3 ring cycles | 1 | 34 |
| free-running curve, 5 plateaus of 4 ring cycles | 1 | 24 |
| lock edges: surveys 1.2% apart and one round of three points an edge (TAP0 lag read on the way) | 5 | 236 |
| presence flops on 5 plateaus across the lock range | 1 | 90 |
| flop ramps at codes 0, 128 and 255 | 2 | 66 |
| trim search at the centre, 7 codes and then 3 | 2 | 76 |
| flip of the code found, 5 plateaus 0.1% apart around the centre | 1 | 40 |
| drift at -40 C: free-running curve and surveys with the tracking flop | 5 | 235 |
| drift at 125 C: the same | 4 | 141 |

The flop ramps now refine the mid code alone, which saves about 25 s; the ends serve only the step and the range, whose error is then up to 4 ps over 255 codes (8% of the step).

## What was cut and what it costs

- The ring's timing at the sampler inputs is read on the plateaus of the lock-edge search, which saves the separate timing run. Its points lie 1.2% apart, with three more near each edge.
- The band search counts two periods a band after one cycle of settling, and the free-running curve has five points 15 mV apart. The search only has to tell bands about 20% apart.
- Every run acquires for four ring cycles at the centre after its 10 ns start, where the ring locks within three.
- The surveys step 1.2% at a time and the rounds refine three points, so each edge is bracketed to 0.3% and the centre to 0.15% (about 1.3 input degrees at tt).
- The drift runs use the two surveys alone, with the tracking flop in the deck, for both the edges and the flip. The centre is then known to 0.6% and the flip to 1.2%, and the figure is the largest offset over the ends of both brackets, which overstates the drift by up to about 15 input degrees but never understates it.
- The trim search and the flip of the code found use the tracking flop alone, with the presence flops replaced by their pin load.

## What would close the budget

The lock edges alone take about 240 s at each input end, because a held plateau that must tell a slow slip from lock near the edge needs 14 ring cycles, and a slow ramp that keeps ten injection time constants within 0.1% of detune would take longer. The drift runs take 140 to 240 s a temperature. The tt corner has two drift temperatures and ss and ff one each. Within 480 s a corner the bench can hold either the edges and the centring at both input ends, or those at one input end with the drift, but not all of them.
