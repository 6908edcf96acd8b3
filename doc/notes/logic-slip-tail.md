# LOCKED during the tail of a slip

## What failed

With the slip rule of the sampled Gray counts, the slipping-ring case (`python3 benches/logic.py bench --cases slipping_ring`, tt parameters narrowed to a 2% lock range, input stepped 1.5% with a sampler noise of 1000 ps) showed LOCKED high for one divided cycle while the phase had turned 365 degrees within the 64 cycles before it.

## Cause

The slip was flagged as the kept tap left its reference, and the detector began to learn a new one at once. The ring was still turning, and it carried the tap one state further during the first cycles of learning. The two states were adjacent, so the new reference was clean and held both, and LOCKED asserted at the end of the next 64-cycle window.

## Fix

A reference that grows while it is learnt restarts its count of 32 clean cycles, and a growth, like a single sample outside an armed reference, restarts the lock detector's window. LOCKED therefore needs 64 cycles after the count has stopped moving.
