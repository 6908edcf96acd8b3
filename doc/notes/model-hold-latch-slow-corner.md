# model: the slow corner with the detector's hold latch

## Design

The detector's hold latch is clocked by an equal blend of stages 2 and 3, and its comparator is enabled from PH2. The latch runs of the model bench therefore drive stage 3 of each cell copy as well, a quarter of a ring cycle after stage 1, and take the enable from a phase buffer on stage 3 loaded as a tap. Q is read three quarters of a ring cycle after the blend's edge, because at ss the enable through the input-pair buffer keeps the decision about 0.4 of a ring cycle after that edge. The reduced decks of the model bench and the noise estimate copy the top level's dummy hold clock pair onto every stage, beside the dummy blend pair, since every stage of the top level carries one of each.

## Runs

With these changes the latch runs find a flip at ss, where the bench stopped before. The figures below come from `signoff sim signoff/alnyx.toml model --corner X` on the schematic at commit 69ddf75, which carries the detector with cascoded tails (merged from the detector's branch), the latch runs on the lock run's stage waveforms and common-mode ripple (design note on the detector and the stages' common mode), the top level's own detector on the reduced decks' ring nodes, and the trim step read from codes 32 either side of the middle. Every row that the bench prints is met at every corner. The phase buffer with the low-threshold predriver, merged after these runs, has not been through the model bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| latch flip at code 128 (ps of blend lag) | +59.11 | +54.41 | +48.30 |
| trim step (ps a code) | -2.162 | -1.881 | -2.440 |
| calibrated band and trim, 1.6 GHz | 3, 150 | 1, 134 | 7, 150 |
| calibrated band and trim, 1.2 GHz | 5, 163 | 2, 162 | 7, 166 |
| tracking lock, 1.6 / 1.2 GHz (us) | 0.68 / 0.45 | 0.66 / 0.61 | 0.44 / 0.40 |
| tracking bandwidth, 1.6 / 1.2 GHz (MHz) | 0.379 / 0.368 | 0.148 / 0.220 | 1.164 / 0.796 |
| random jitter, 1.6 / 1.2 GHz (ps rms, estimate) | 4.41 / 4.10 | 5.64 / 4.62 | 1.94 / 1.97 |
| lock asymmetry direction matched | yes | yes | yes |
| bench CPU (s) | 567 | 557 | 712 |

The three runs went side by side on 3 cores. The latch runs took 88 to 134 s and each noise estimate 98 to 113 s. The bench's line in the budget is 900 s for all three corners, and it took 1,836 s.

**Noise estimate at ss and 1.2 GHz.** The first ss run stopped in the noise estimate. The kicked ring's shifts stood 18.4 times its fit residual at 1.5 fC (17.1 ps against 0.93 ps), short of the 20 that the estimate asks for, in band 3 and again in band 2. The residual came from edges read within a period of each kick, while the ring's swing is still recovering and its phase still moving. Refitting the same run with the edges of a period and a half excluded raised the ratio to 26.5 and the largest shift to 21.1 ps, and at tt it raised the shifts by 7 to 9%. The estimate now excludes a period and a half. The next ss run passed at both input ends with 1.5 fC kicks (22.2 ps against 0.59 ps at 1.2 GHz), and random jitter at tt rose from 3.29 to 4.27 ps.

**Calibration at ss and 1.2 GHz.** With the detector before its tail cascodes and with dummy pairs on the reduced decks (commit af2af6b), the model's centring at ss and 1.2 GHz found its upper lock edge after 474 packets, but accepted a lower edge 46 packets later, with the ring still beyond the upper edge, so the midpoint lay outside the lock range and no trim code flipped the sampler. A cycle-by-cycle trace of the walk down (the model alone, on that run's fitted parameters) showed the ring beating against the input every two to five divided cycles. The Gray count samples once a divided cycle, so most slips passed between two samples, the count stayed clean for 32 cycles, and a jump of two quarters then counted as a slip in the walk's own direction. Clearing the Gray count's extremes once the count had been clean for 32 cycles was tried in the model alone and changed nothing. At commit 77b0445 the same calibration found 1070 packets between the edges, because band 2's curve and the lock range moved with the new loads, but the hazard remains. The model's centring still counts turns of the presence flops' Gray count, while the logic now takes a reference set of the divided-clock slip samplers' states after each acquisition, so the model's walk must follow the logic's rule before its edges can be trusted at every corner.

**Trim step of the cascoded detector.** With the cascoded tails the trim moved the flip by about 1.9 ps a code, twice the step before, and code 96 left the coarse ramp of 120 ps at ss ("latch c96: Q does not settle to its other level over the ramp"). The coarse ramps now take codes 16 either side of the middle over 150 ps either side, still within a third of the input period.
