# model: the slow corner with the detector's hold latch

## Design

The detector's hold latch is clocked by an equal blend of stages 2 and 3, and its comparator is enabled from PH2. The latch runs of the model bench therefore drive stage 3 of each cell copy as well, a quarter of a ring cycle after stage 1, and take the enable from a phase buffer on stage 3 loaded as a tap. Q is read three quarters of a ring cycle after the blend's edge, because at ss the enable through the input-pair buffer keeps the decision about 0.4 of a ring cycle after that edge. The reduced decks of the model bench and the noise estimate copy the top level's dummy hold clock pair onto every stage, beside the dummy blend pair, since every stage of the top level carries one of each.

## Runs

With these changes the latch runs find a flip at ss, where the bench stopped before. All figures below are from `signoff sim signoff/alnyx.toml model --corner X` on the schematic, commit af2af6b, which also carries the latch fit with the stages' common-mode ripple (design note on the detector and the stages' common mode).

| Figure | tt | ss | ff |
|---|---|---|---|
| latch flip at code 128 (ps) | -2.60 | -31.30 | +12.56 |
| trim step (ps a code) | -0.940 | -1.034 | -0.941 |
| tracking lock, 1.6 / 1.2 GHz (us) | 0.60 / 0.35 | 0.70 / none | see pending list |
| tracking bandwidth, 1.6 / 1.2 GHz (MHz) | 0.379 / 0.365 | 0.148 / none | |
| random jitter, 1.6 / 1.2 GHz (ps rms, estimate) | 4.27 / 4.06 | 5.46 / none | |
| bench CPU (s) | 454 | 441 | |

At ss the 1.2 GHz end gives no figure, for the reason below.

## Failures

**Noise estimate at ss and 1.2 GHz.** The first ss run stopped in the noise estimate. The kicked ring's shifts stood 18.4 times its fit residual at 1.5 fC (17.1 ps against 0.93 ps), short of the 20 that the estimate asks for, in band 3 and again in band 2. The residual came from edges read within a period of each kick, while the ring's swing is still recovering and its phase still moving. Refitting the same run with the edges of a period and a half excluded raised the ratio to 26.5 and the largest shift to 21.1 ps, and at tt it raised the shifts by 7 to 9%. The estimate now excludes a period and a half. The next ss run passed at both input ends with 1.5 fC kicks (22.2 ps against 0.59 ps at 1.2 GHz), and random jitter at tt rose from 3.29 to 4.27 ps.

**Calibration at ss and 1.2 GHz.** The model's centring finds its upper lock edge after 474 packets, but then accepts a lower edge only 46 packets later, with the ring still beyond the upper edge, so the midpoint lies outside the lock range and no trim code flips the sampler. A cycle-by-cycle trace of the walk down (the model alone, on the fitted parameters of the ss run) showed the ring beating against the input every two to five divided cycles. The Gray count samples once a divided cycle, so most slips pass between two samples and the count stays clean for 32 cycles, after which a jump of two quarters counts as a slip in the walk's own direction. At 1.6 GHz the same walk takes 1206 packets and finds the true edge. The beat is fast at 1.2 GHz because the band curve of band 2, which the band search picks, is scaled from the measured bands 1 and 3. Clearing the Gray count's extremes once the count had been clean for 32 cycles was tried in the model alone and changed nothing at any corner. The centring in the model still counts turns of the Gray count, while the logic now takes a reference set of states after each acquisition, so the model's walk must follow the logic's rule before this figure can be trusted.
