# model: fitting the injection phase detector

## Design

The model's detector compares the lag of the stage 1 and stage 2 blend on the receiver's falling crossing with the flip of the ipd latch. The ring's part comes from the lock runs, where the bench now saves stage 2, the receiver output and VBN beside stage 1. The latch's part comes from ramps of the cell alone, driven as the model documentation describes. The stage-delay flop's ramps on PH7, PH0 and PH1 and the PH0 tap lag are no longer part of the fit. Those ramps were removed from `alnyx/modelbench.py` once the sampler bench no longer imported them.

## Figures at tt

These come from `signoff sim signoff/alnyx.toml model --corner tt` on commit 51e3b42's cells (schematic), with the lock run at 1.6 GHz in band 4 at 0.7807 V and at 1.2 GHz in band 6 at 0.7889 V.

| Quantity | 1.6 GHz | 1.2 GHz |
|---|---|---|
| blend lag on the receiver at the lock centre (ps) | +25.64 | -13.91 |
| its slope against detune (ps/%) | -30.97 | -30.45 |
| slope if the blend were fixed to the ring phase (ps/%) | -24.7 | |
| latch flip at code 128 (ps of blend lag) | +49.33 | not run |
| trim step (ps a code, codes 96 to 160) | -0.942 | not run |
| aperture (ps) | at most 0.50, the fine ramp's step | not run |

Q is high for a late blend. Untrimmed, the detector would settle 0.76% of detune from the lock centre at 1.6 GHz and 2.07% at 1.2 GHz, inside the half ranges of 4.0% and 5.5%. The trim reaches about 65 codes from the middle to centre the 1.2 GHz end. The latch runs cost 57.8 s of CPU, against 17 s for the flop's ramps.

## Failures on the way

The first coarse ramps spanned 48 ps either side of a zero lag at 2 ps a cycle. At codes 96 and 128 Q never changed, because the flip at code 128 lies at +49 ps. A ramp over 200 ps either side at 8 ps a cycle found every code's flip but also a second change of Q near +180 ps, within the first two decisions, so the first and last changes of a ramp no longer bracketed one flip. The coarse ramps now span 120 ps either side at 6 ps a cycle and the first two decisions are discarded. The fine ramps first spanned 3 ps either side of the coarse flip, less than half the new coarse step, and missed the flip, so they now span one coarse step either side at 0.5 ps a cycle. Each of these was a scratch run of the latch runs at tt on the same cell, with the levels of the 1.6 GHz lock run.

## The slow corner

At ss the latch runs found no flip, so the model bench and the loop bench stop there with "latch c96: Q does not settle to its other level over the ramp" (`signoff sim signoff/alnyx.toml loop --corner ss`, commit e8b21e0, schematic). Over 120 ps of blend lag either side Q stayed low at codes 96 and 128, and at code 160 it was high only between +33 and -16 ps. The latch keeps the right decision only while its enable, tap1 through a phase buffer, rises inside the slave's hold window, and at ss the buffer's delay puts the enable past it (design note on the detector's enable tap). The latch runs drive the enable through the same phase buffer from the stage 2 input, so they show the same failure as the ring would. The figures at ss waited for faster phase buffers or another enable tap. With the detector's hold latch and the enable on PH2 the latch runs find a flip at ss (design note on the slow corner with the hold latch).

## Open points

The latch is measured at the 1.6 GHz ring rate only, so the model uses the same latch flip at 1.2 GHz. The latch's own noise is not estimated, so the model's detector noise is its aperture alone.
