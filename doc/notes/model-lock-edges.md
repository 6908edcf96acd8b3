# model: lock edges for the efficiency fit

The model bench must fit the injection efficiency at each corner and show the direction of the lock-range asymmetry on the transistors, within about 5 minutes of CPU a corner.

## What failed

The staircase searches of `alnyx/lockedge.py` were run at tt and 1.6 GHz on the committed schematic (band 4, VCTRL 0.8073 V). The free-running curve and the two survey staircases took 60, 82 and 90 s of CPU, and the low survey then stopped with "the ring does not lock at the centre". The refining rounds were not reached. One frequency would have taken most of the model bench's budget, and two would have exceeded it.

## Cause

Each edge needs a survey staircase and two refining rounds of held plateaus on the reduced top level, about 130 to 150 ns of simulated time each, at both edges and both input frequencies.

## What the model bench does instead

The lock run holds the ring in lock at two detunes 0.4% either side of the expected centre, pulls it 15% either side of lock, and lets it run free with injection gated off, in one transient of about 45 ring cycles. Adler's equation, fitted to the injection phase at the two held points and to the beat of the pulled runs, gives the half lock range and the injection shift. The direction of the asymmetry is then checked on the transistors by holding the input the fitted half range above and below four times the free-running ring: the side whose plateau keeps lock is the side of the range's centre. At tt and 1.6 GHz the fit gave a 4.76% lock range (against 4.5 to 5.0% from the chirp run recorded in the datasheet) and a shift of -0.70%, and the held plateaus kept lock below and slipped above, which is the model's direction.

The lock-edge bench remains the reference for the lock_range row. Its edges were not compared with the fit at any corner.
