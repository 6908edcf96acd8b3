# Sampler bench: CPU time

The sampler bench must show the untrimmed offset, the offset after centring, the drift after centring at both ends of the temperature range, the trim step and range, and where each presence sample crosses an input edge, at both input ends and every corner. CI allows it 480 s of CPU a corner for both input ends together. It does not meet that.

## Where the time goes

The reduced deck costs about 0.35 s of CPU a nanosecond with no sampling flop, 0.45 s with the tracking flop alone and 0.85 s with the three presence flops, at tt and 1.6 GHz. The CPU time of the same run varies by up to a third with the load on the machine (the band search took 27 s in one run at ss and 1.6 GHz and 52 s in another).

| Step | tt, 1.6 GHz | ss, 1.6 GHz | ss, 1.2 GHz | ff, 1.6 GHz | ff, 1.2 GHz |
|---|---|---|---|---|---|
| band search, 8 plateaus of 3 ring cycles | 34 | 52 | 29 | 39 | 48 |
| free-running curve | 24 | 63 | 31 | 33 | 81 |
| lock edges, surveys 1.2% apart and one round of three points an edge, TAP0 lag read on the way | 236 | 167 | 226 | 232 | 317 |
| presence flops on 5 plateaus across the lock range | 90 | 48 | 57 | 95 | 97 |
| flop ramps at codes 0, 128 and 255 | 66 | 25 | 30 | 29 | 34 |
| centring, 2 to 4 runs of 5 plateaus | 116 | 58 | 105 | 193 | |
| drift at -40 C, free-running curve and surveys with the tracking flop | 235 | 122 | 177 | | |
| drift at 125 C, the same | 141 | | | 147 | |
| total | 940 | 534 | 654 | 767 | 577 |

At ff and 1.2 GHz the bench stops after the flop ramps, because the flop's flip does not move with its code there (the note on the flop at a 300 MHz clock gives why). At ff and 1.6 GHz the drift run at 125 C found a single locked survey point and gave no figure. The bench now surveys again in 0.4% steps there, and that run took 875 s in all.

At tt and 1.6 GHz the centring row gives the stepped search that the bench used first (the note on the trim's settling gives why it was replaced). The runs are `signoff sim signoff/alnyx.toml sampler --corner tt`, `--corner ss` and `--corner ff` (schematic). The ss corner took 1188 s for both input ends, against 2432 s in the last CI run, ff took 1452 s with the second survey, and the tt corner, which has two drift temperatures, is estimated at about 1900 s (the final bench did not run to the end at tt and 1.2 GHz).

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
