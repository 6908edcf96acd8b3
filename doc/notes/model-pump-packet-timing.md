# model: pump packets at a decision change

## What failed

The model bench's first pump run gave down currents of 56 to 172 nA against up currents of 39 to 154 nA at tt, about 17 nA more at every ICP code. With four packets a group instead of six, the difference grew to 25 nA.

## Cause

The bench changed the sampler decision at the end of a group of packets, which fell on the end of the last window of the group. That packet took about 46 uV more than the others, from the steering switches moving while the window closed, and the mean over the group carried it.

## Fix

The decision now changes half a divided cycle before the first window of the next group, as it does in the loop, where the sampler decides well before the window. Up and down then agree within 2% at every code (77.8 and 79.2 nA at code 1, tt).
