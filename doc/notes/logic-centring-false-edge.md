# Centring walk stopped at false lock edges

## What failed

Two logic bench cases ended with a centring walk far shorter or longer than the lock range (`python3 benches/logic.py bench --cases presence_crossing,cal_fail_asymmetry`, tt model parameters, 1.6 GHz).

- With the PH4 presence sample crossing an input edge at half the half width (presence phase of -30 degrees), EDGES read 45 packets, then 262, against 502 from the model's own walk, and the calibration ended in CAL_FAIL at the closing count.
- With the injection raising the ring 6% (more than the whole 4.75% range), the walk reversed at once, EDGES read 642 and the ring was handed over 7% fast, where it slipped for ever without CAL_FAIL.

## Cause

The Gray count is sampled once per divided cycle. A ring beyond its lock edge advances by 0.3 to 2 turns of phase in that time, so the count aliases. It flags slips in either direction, and it stands still when the beat is near a multiple of the divided frequency.

- After the first edge the ring slipped a few more quarters before it relocked. The running maximum of the Gray position still held those quarters, so the walk back through the range added enough to reach four and flagged a false opposite slip.
- The first slip at an edge can move more than a quarter in one cycle. That jump reset the count of clean cycles that armed the edge, so the real edge was ignored and the walk ran on into fast slipping.
- A walk that starts in a fast slip takes the first aliased flag as an edge.

## Fix

The centring walk now accepts a slip as a lock edge only once the ring has held lock for 32 divided cycles, and that arming survives the jumps of the slip itself. When the 32 clean cycles are reached the slip detector takes its reference afresh, so the next full turn is counted from where the ring sits in lock. After the trim search the injected ring is counted for 1024 reference cycles at the centre with the pump held, and a count more than one away from TARGET ends in CAL_FAIL, because a locked ring runs exactly at the target. Both cases pass (EDGES 463 against the model's 502 with the crossing, and CAL_FAIL from the centre count for the 6% rise). A rise of the ring beyond the lock width that the walk can survive (2.6% on a 2% range) is kept as its own case, which fails at the closing count.

## Status

The walk's arming now comes from the slip detector itself, which flags nothing until its reference has held for 32 clean divided cycles and learns afresh after each slip. An edge needs a slip on both taps, so a tap boundary inside the lock range cannot end the walk. The presence-crossing case now places tap A's boundary at half the half width and passes with EDGES within 15% of the model's walk.
