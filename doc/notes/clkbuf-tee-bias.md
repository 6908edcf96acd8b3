# clkbuf: filtered self-bias oscillates

## What failed

Each input inverter of the clock buffer is biased by a resistor from its output (sense node) to its gate. At 400 MHz this resistor feeds the full-swing square wave of the sense node back into the gate as a triangle of about 130 mV, which advances the gate crossing. To remove the triangle, the resistor was split in two halves with a MIM capacitor (about 70 fF) from the midpoint to VSS, so that only the average of the sense node reached the gate.

At 400 MHz the buffer still worked. The replica instance, driven by 150 mV CML at 1.6 GHz, did not: its TAP output skipped cycles and its duty cycle wandered between 37% and 92%.

## Cause

In the replica the input inverter runs as a linear amplifier with a gain near 10. The bias loop around it then holds two poles of its own (the coupling capacitor and the new midpoint capacitor) plus the inverter pole, and with that loop gain it has no phase margin. The gate and midpoint nodes oscillated well below the signal frequency, and the oscillation swamped the 150 mV input.

## Fix

The split resistor was removed. The bias path must stay a single resistor, so that the loop keeps one dominant pole in the small-signal case.

## Run that showed it

A scratch deck with the buffer variants side by side, driven as the replica in tb_clkbuf (complementary 150 mV sines around 1.3 V through 1.5 kohm, OUT and TAP at 20 fF), tt corner. The per-cycle average of the midpoint node swung by 150 mV instead of staying flat.
