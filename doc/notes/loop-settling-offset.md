# Closed loop still slewing at the end of the run

## What failed

The first whole transistor loop at tt (`signoff sim signoff/alnyx.toml loop --corner tt`, schematic, 1.5 us run, start 0.3% fast) held injection lock throughout, with a phase spread of 2.2 degrees and every phase output counting one edge per four input cycles, but it was judged unlocked. The tracking sampler did not toggle in the last 300 ns, and VCTRL was still rising by 0.6 mV over that window.

## Cause

The tracking loop settles where its sampler flips, and the sampler bench at the same corner found that point 1.1% of frequency slow of the lock centre (31 input degrees). From a start 0.3% fast the pump had 1.4% of frequency, about 4.3 mV of VCTRL, to travel at about 2 mV/us with ICP code 1, which takes longer than the run.

## Fix

The run is now 3 us long and starts 0.3% slow of the centre, 0.8% from the settling point, so the hold window comes after the slew at tt. The offset itself is the open `sampler_offset` row, and the slower pump at ss leaves the other corners at risk, which is why `lock_corners` stays pending.
