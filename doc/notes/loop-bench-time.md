# loop: the tt loop bench ran past its time limit

## What failed

With the 8-bit trim in the sampler, the loop bench at tt (model fit, phase step, 80 ns held run, 3 us closed loop and 150 ns run with no clock) was stopped by its 60-minute limit in a run beside seven others on 8 cores. Its closed-loop run alone took 51 minutes of wall time. With the low-threshold ring as well, the closed loop had not finished after 50 minutes.

## Cause

The sampler's trim network and the pump's FORCE gates added devices to the whole deck, and the bench gained the model fit and the phase step (about 5 minutes of CPU) in front of the closed loop.

## Fix

The closed loop now runs 2.4 us and the run with no clock 100 ns, and the bench has 75 minutes. With the trimmed sampler started from the model's calibration the injection phase settled within 1 us at tt in the 3 us run, so the hold window over the last 300 ns of 2.4 us still follows the settling. In the CI run of commit 4a839db the bench took 2302 s of CPU, and VCTRL settled within 0.25 mV after 1881 ns, so the margin before the hold window is 220 ns.

CI no longer runs this loop. The substitute runs that replaced it are described in the design note "loop: the whole-transistor loop exceeded CI's CPU budget".

## Phase step sampling

The first phase-step comparison on the low-threshold ring failed at every corner with "fewer than three transistor samples within two time constants". The wider lock range settles within about two ring cycles, so one sample a ring cycle was too few. The transistor response is now read at both crossings of all four stages, each from its own level before the step, and the two input periods that the step shortens are skipped, because a crossing measured against them read up to 30 degrees before the ring could have moved.
