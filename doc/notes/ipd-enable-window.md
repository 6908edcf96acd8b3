# Detector: the enable tap and the phase buffers' delay

## What failed

At tt and 1.6 GHz the enable from tap1 rose 231 to 346 input degrees after the kept decision across the lock range (sampler bench, schematic), while the slave holds that decision only until just after the next clock edge, 360 degrees later. At +3.2% of detune, near the high lock edge, the strongarm read the next decision, whose blend lies far from zero, and SAMPLE read low where the timing asked for high. At 1.2 GHz the same tap rose 107 to 243 degrees after the decision, well inside the window.

## Cause

The enable reaches the strongarm through a phase buffer, whose delay at 400 MHz is about 320 ps at tt, 520 ps at ss and 150 ps at ff with today's buffers. The window that every plateau of the lock range leaves for the enable is about 180 input degrees wide at each input end, and the buffer's delay alone moves the enable by about 215 input degrees at 1.6 GHz from ff to ss, so no single tap fits every corner with these buffers. With the buffer delays that the architecture asks for (under 250 ps at ss), tap1 lands near the middle of the window at every corner and both input ends.

## Fix

Tap1 is kept as the enable, and the sampler bench prints the enable's placement for every plateau and counts the plateaus where SAMPLE disagrees with the decision timing. The placement depends on the phase buffers and must be read again when they change.
