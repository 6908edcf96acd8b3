# model: the bench stopped at ss and ff

The model bench printed figures at tt only. At ss it stopped in the noise estimate, and at ff in the lock fit and then in the asymmetry check.

## What failed

At ss the noise estimate's operating-point search found no frequency in band 5 at 0.8 and 0.9 V, and none in band 7 at 0.8 V, although the survey deck had the same bands running at 293 and 230 MHz. At ff the lock run at 1.2 GHz (band 7, VCTRL 0.946 V) reported its held point 0.4% below the centre as unlocked, with 103 degrees of phase spread, and after that was mended the asymmetry check at 1.6 GHz reported that the ring did not lock again at four times its free-running frequency.

## Cause

The search ran 16 ns and counted rising edges after 6 ns. At ss a ring near where it stops took 9 ns to make its first full swing from the kick, so at 290 MHz or less only two edges fell in the window, and the search needs three. At ff the ring in the lock run started from its kick and was still pulling in when the first held segment was measured, because that segment began at time zero. The check's return to the centre lasted 8 ring cycles, of which the lock test reads the last 4, while the injection time constant at ff and 1.6 GHz (3.3% lock range) is about 10 ring cycles.

## Fix

The search runs 28 ns, three periods of a ring at 150 MHz after its start-up. The lock run starts with 10 cycles at the guessed centre before the held points, and the check returns to the centre for 20 cycles. Neither change moves a measured point; each gives the ring time to settle before it is read.

## With the low-threshold ring at ss

The model bench stopped twice more at ss once the low-threshold ring was in. First the survey reported band 7 as not running at 0.8 V: at about 175 MHz it showed under two periods in the 10 ns that each 15 ns step leaves after settling. The steps are now 22 ns. Then the noise estimate stopped with "kick shifts of 9.075 ps are not clear of the 0.936 ps fit residual", because the slower ring's drift raised the residual of the phase fit. The estimate now kicks once more with three times the charge when the shifts are under 20 times the residual, and keeps the charge that cleared it. In the CI run of commit 4a839db the bench printed every figure at ss.

## The phase-step comparison at ff

The first comparison let the model track for 2 us before the step, while the transistor ring was held at its free-running centre. At ff the model's detector drew it far off centre, where the injection corner is lower, and its response was about twice as slow as the transistors' (18.2% rms). The model now takes the step with the pump held at its calibrated centre, and the transistor ring is held at the same band and VCTRL.
