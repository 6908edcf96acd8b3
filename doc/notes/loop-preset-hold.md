# VCTRL preset lost with the pump enabled

## What failed

The first closed-loop run with the transistor pump started with VCTRL at 1.575 V instead of its 0.958 V preset, so the ring did not oscillate. This was seen on `benches/loop.py loop` at tt with the transistor receiver, pump and divider and behavioural ring, buffers and sampler.

## Cause

With HOLD low, the operating point has the pump's window switches closed on its sources, and ngspice's `.ic` on VCTRL did not hold against that path. With HOLD high, as in the held runs of the same bench, the preset held.

## Fix

The loop bench holds the pump for the first 2 ns and then releases HOLD, which is what the sequencer does after it has set the presets. The same run then locked, with 239 sampler toggles in the hold window.
