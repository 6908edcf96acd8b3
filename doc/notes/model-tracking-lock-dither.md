# model: tracking lock held up by the dither's wander

The tracking_lock row asks for lock within 2 us of the end of the band search at every corner. It is not met with margin, and three pump currents have been tried.

## Attempts

Each run below is `signoff sim signoff/alnyx.toml model --corner <corner>` on the schematic, except the first, which is the CI run of commit 4a839db. The figure is the worst of 16 starts (both start sides, eight start phases) at 1.2 and 1.6 GHz, with noise seed 3.

| Pump at code 1, tt | tt (us) | ss (us) | ff (us) | Model |
|---|---|---|---|---|
| 78 nA, the first pump | 1.86 | 3.18 | 2.34 | before the settling checks of the reversed-loop note |
| 155 nA, twice the first | 3.84 at 1.2 GHz | 1.00 | 0.34 | with those checks |
| 117 nA, 1.5 times the first (kept) | 2.32 at 1.6 GHz | 1.38 | 3.84 at 1.2 GHz | with those checks |

## Cause

The figure depends on the noise seed far more than on the pump. The same model, run on the fitted parameters of these benches with 16 noise seeds and both start sides at one start phase, gives:

| Pump | Corner | 1.2 GHz: median, share over 2 us, worst (us) | 1.6 GHz: median, share over 2 us, worst (us) |
|---|---|---|---|
| 78 nA | tt | 0.80, 2 of 32, 2.64 | 1.67, 9 of 32, 3.76 |
| 78 nA | ss | 0.88, 1 of 32, 2.45 | 2.08, 17 of 32, 3.76 |
| 78 nA | ff | 0.33, 1 of 32, 3.55 | 1.41, 12 of 32, 3.90 |
| 155 nA | tt | 0.45, 9 of 32, 4.08 | 0.82, 7 of 32, 3.78 |
| 155 nA | ss | 0.56, 1 of 32, 2.61 | 1.17, 8 of 32, 3.90 |
| 155 nA | ff | 0.13, 6 of 32, 3.97 | 0.93, 11 of 32, 3.78 |
| 117 nA | tt | 0.52, 5 of 32, 3.55 | 1.18, 5 of 32, 3.76 |
| 117 nA | ss | 0.44, 1 of 32, 2.64 | 1.69, 10 of 32, 3.78 |
| 117 nA | ff | 0.24, 9 of 32, 3.92 | 1.18, 14 of 32, 3.88 |

The first pump's row was taken on the parameters of the CI run of commit 4a839db.

The sampler's noise in the model (0.74 to 1.32 ps rms) is 0.3 to 0.6% of detune at the detector's slope, as large as the 0.3% start. The loop is therefore linear in the noise, and its dither wanders by 0.5 to 1 degree rms with a correlation time of about a microsecond. The final band is the range over the last 1.5 us, widened by 1 degree, and a 1.5 us window holds only part of that wander, so an earlier excursion past it by over a degree is common. At tt and 1.2 GHz with twice the first current, the 3.84 us start began inside the band that its own last 1.5 us gave, and its phase stayed between -0.6 and +2.3 degrees for the whole run: it was in lock from the start, and the figure timed a wander. A stronger pump shortens the approach but widens the wander, and a weaker one does the reverse, so no pump current moves the tail.

Two other estimates of the final band were tried on the same parameters with twice the first current and were not adopted, because each changes the figure's definition rather than the design. Taking the band over the second half of a run at least twice as long as a walk across the lock width still left 4 of 32 starts over 2 us at ss and 1.6 GHz (the worst at 16 us) and 6 of 32 at ff and 1.6 GHz. Timing only the first 6 us against that band left 6 of 32 over 2 us at ff and 1.6 GHz.

## What would meet it

The time constant and the wander both scale with the sampler noise over the detector's slope. The injection-phase detector that the architecture allows has about 17 times the slope, which would cut both by that factor and leave the pump's slew to set the lock time. The tracking_lock row therefore rests with the tracking sampler, not with the pump.
