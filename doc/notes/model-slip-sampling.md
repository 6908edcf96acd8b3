# model: slip count at the divided rate

## What failed

With the fitted tt parameters, the model's centring at 1.6 GHz found the two lock edges only 22 packets apart, where the lock range is about 430 packets wide, and the closing count of -11 then set CAL_FAIL. This was seen in `calibrate()` on the parameters that `benches/model_run.py --lib tt` wrote, with the first slip counter of the model.

## Cause

The presence samples reach the slip counter once a divided cycle (20 ns at 1.6 GHz). A slip is not a steady turn: the injection phase lingers near the edge of its range and then passes the rest of the turn in a few nanoseconds, so two samples can be more than two quarters apart and the count steps back. The first edge was flagged about 30 packets late. After the walk turned round, the ring was still slipping near that edge, and its next turn was taken as the second edge.

## Fix

The model's counter now does what the logic's does. A jump of two quarters counts two in the direction of the last step, a slip is a net turn of four quarters from the running extreme, the second edge must slip the other way, and a slip is accepted only after the ring has held lock, with no slip, jump or wander, for 32 divided cycles of the walk. The same parameters then give 458 packets between the edges and a closing count of +3 at 1.6 GHz.
