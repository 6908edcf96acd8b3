# Behavioural sampler blend with filtered legs

## What failed

The first behavioural loop never toggled its tracking sampler, and VCTRL ran away in one direction whichever way the pump was wired. This was seen on `benches/loop.py loop` with every cell behavioural, at 1.6 GHz.

## Cause

The stand-in blend averaged the two tap clocks. Averaging two sharp CMOS edges gives a plateau at exactly mid-rail between them, so the comparator that looked for the blended edge fired at an arbitrary point. An RC on each leg was tried next. That delays a signal by a phase that depends on its frequency, so the 1.6 GHz data and the 400 MHz clocks were shifted by different amounts and the sampler sat near the trough of the receiver output. The transmission line used for the delay then loaded the tap with its 1 kohm input and halved its swing.

Because the sampler was broken, the pump polarity was also swapped once on a wrong reading. It was restored when the sampler worked. A fast ring samples the receiver output before its rising crossing, so QB must drive UP.

## Fix

The stand-in now buffers CKA, delays it by an ideal line of half the 312.5 ps tap spacing, and samples DIN on that edge. It is valid at 1.6 GHz only, which is where the behavioural loop runs. The loop then locked with 120 sampler toggles in the last 300 ns and a sampler offset of 10.9 input degrees (`benches/loop.py sampler`, behavioural cells).

## Removal

The stand-ins were later given the sampler's trim, FORCE and FDIR ports without a run, and their operating point stopped solving (a singular matrix at the behavioural sampler's QB and the ring's S4P). Rather than mend stand-ins for a detector that the loop no longer uses, the stand-ins and `make loop-behavioural` were removed. The fitted ring of the substitute (`circuits/behavioural/ring_fitted.spice`) is the only behavioural block left.
