# model: a loop of reversed sign passed as settled

## What failed

With the tracking sampler's outputs swapped into the pump, the model bench fitted a reversed pump sign, as it should, but its tracking loop still counted as settled at tt and ss (4.34 and 4.20 us in the CI run of commit 4a839db). Only at ff did the row fail. The same happens when the pump sign of the fitted tt parameters of that run is reversed by hand: at 1.6 GHz the injection phase ran from -7 to -37 degrees over the 6 us run, steadily, and the settling time came out as 4.32 us.

## Cause

The settling criterion took the final dither band as the range of the phase over the last 1.5 us, and it accepted any band under 10 degrees wide. A reversed loop drives VCTRL away from the detector's zero at one packet a divided cycle, so the phase ramps towards a lock edge. At the first loop's slew it needs 10 to 25 us to get there, and over the last 1.5 us of a 6 us run its ramp spans only about 5 degrees, which the criterion took for a dither. The slip detection was not at fault, because the ramp had not yet reached an edge.

## Fix

Two checks were added to `track_lock_time`, and neither changes the settling time of a loop of the right sign:

- Over the final window the sampler must toggle at least 8 times in 64 divided cycles, which is the logic's rule for LOCKED. A ramp away from the zero leaves the sampler at one level, while a dither toggles it about every other cycle.
- Tracking goes on after the 6 us run to twice the time of a walk across the lock width that centring measured (`tracking_span`), and the ring must stay in lock with no slip, with the sampler toggling at the same rate, to the end. A reversed loop reaches a lock edge within the first half of that time and slips there.

With the fitted parameters of the CI run of commit 4a839db and the pump sign reversed, every one of the 16 starts then fails at 1.2 and 1.6 GHz at every corner, while the same parameters with the right sign give the same lock times as that run, except 0.53 against 0.45 us at ff and 1.2 GHz, where the fine step now halves its bursts as the logic does and leaves centring three packets narrower. A 20 us run of the model on those tt parameters at 1.6 GHz, with the sign reversed, shows the loop reach the lock edge after 10.4 us and slip from then on. On the pump of this change the fault makes all 16 starts fail at both input frequencies at tt, ss and ff, as the fault's own description gives.
