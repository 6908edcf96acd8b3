# Detector: the enable tap and the phase buffers' delay

## What failed

At tt and 1.6 GHz the enable from tap1 rose 231 to 346 input degrees after the kept decision across the lock range (sampler bench, schematic), while the slave holds that decision only until just after the next clock edge, 360 degrees later. At +3.2% of detune, near the high lock edge, the strongarm read the next decision, whose blend lies far from zero, and SAMPLE read low where the timing asked for high. At 1.2 GHz the same tap rose 134 to 227 degrees after the decision, well inside the window. At ss and 1.6 GHz it rose 313 to 431 degrees after the decision, so on four of the six locked plateaus it read the next decision, SAMPLE read low on every plateau and at every code of the sweep at the centre, and the bench gave no figure there. At ss and 1.2 GHz it rose 223 to 315 degrees after the decision and every plateau read the kept decision.

## Cause

The enable reaches the strongarm through a phase buffer, whose delay at 400 MHz is about 320 ps at tt, 520 ps at ss and 150 ps at ff with today's buffers. The window that every plateau of the lock range leaves for the enable is about 180 input degrees wide at each input end, and the buffer's delay alone moves the enable by about 215 input degrees at 1.6 GHz from ff to ss, so no single tap fits every corner with these buffers. With the buffer delays that the architecture asks for (under 250 ps at ss), tap1 lands near the middle of the window at every corner and both input ends.

## Fix

Tap1 is kept as the enable, and the sampler bench prints the enable's placement for every plateau, marks a plateau where the enable reads another decision, and counts the plateaus where SAMPLE disagrees with the decision timing. The placement depends on the phase buffers and must be read again when they change.

## Open

With today's buffers the detector does not work at ss and 1.6 GHz. Two remedies are open. The first is the faster phase buffer that the architecture asks for. The second removes the buffer from the enable: a third CML latch after the slave, clocked by stage 3 of the ring, would close about 160 to 280 input degrees after the kept decision whatever the buffers do, and would hold it for two input periods, long enough for a strongarm on tap3 to read it with today's buffers and with faster ones. Its clock pair needs the same common-mode drop as the clock stage, and stages 1, 2 and 4 would need one more dummy gate each.
