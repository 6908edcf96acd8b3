# Tracking sampler: the trim settles slowly after a code change

## What failed

The sampler bench first searched the trim as the centring step does, with VCTRL held at the lock centre and the code stepped every four ring cycles in one run. At tt and 1.2 GHz it read the sampler low at code 127 and high from code 128 on, and chose code 128. A second run with code 128 set from its start then read the sampler low at every plateau from 0.2% below to 0.2% above the centre. At ss and 1.6 GHz the same stepped search read 0.00, 0.33, 0.00, 0.33, 0.00, 1.00 and 0.33 at codes 132 to 156, four apart, and found no flip in the whole trim at nine codes 32 apart (`signoff sim signoff/alnyx.toml sampler --corner tt` and `--corner ss`, schematic).

## Cause

The trim's current sinks take their gate bias from diode-connected mirrors that carry tens of nanoamperes at most (about 8 nA in the low segment) and are decoupled by 130 fF gates. A code change switches the sources of the sinks between VDD and ground, which kicks those bias nodes through the sinks' gate capacitance, and the nodes recover slowly. A held deck of the flop alone (not kept in the project) at tt, clocked at 400 MHz with DIN at a fixed lag, with the code stepped from 127 to 128 at 20 ns, shows the low segment's bias (nlow) falling from 497.6 to 459.6 mV and coming back to 466.7 mV at 100 ns, 479.6 mV at 200 ns and 495.5 mV at 500 ns, and the middle segment's bias (nb) falling from 596.3 to 548.4 mV and coming back by about 200 ns. The trim current is therefore wrong for some hundreds of nanoseconds after a code step. A plateau of four ring cycles (10 ns) reads the sampler long before the trim current settles, so a stepped search reads a trim that is not the one set. The worst case is the step from 127 to 128, where every bit changes.

## Fix in the bench

The bench now sets each code from the start of its run, where the operating point holds the settled trim, and finds where that code's flip lies with held plateaus around the centre, seven 0.4% apart in the first run and five 0.1% apart after it. It then moves the code by the ring's lag between that point and the centre, divided by the flop's step from its ramps, and repeats until the code stays, which takes two or three runs. The flip of the final code, interpolated where the share of high decisions passes one half, gives the offset after centring.

## Open

The centring step reads the sampler for 64 divided cycles a code, about 1.3 us at 400 MHz, and the first few hundred nanoseconds of each read see a trim that has not settled. The logic bench's model of the sampler has no settling of the trim, so it cannot show whether centring then finds the right code. Either the read must wait for the trim to settle (a row on the trim's settling time after the worst code step) or the trim's bias must be made stiff, for example by running the low segment's mirror at a higher current and scaling the sinks down.
