# Detector: the aperture moves toward zero when hot

## What failed

At ff and 1.6 GHz the centring code found at -40 C (136) flips 43.4 input degrees from the Adler centre at 125 C, against the centred_drift limit of 30 (sampler bench, schematic, bench of commit ee1abec, cell of commit 4f8dc9b). At 125 C the ring locks over a narrow range there: the Adler fit over the four plateaus that held gave a centre of -1.14% and a half width of 2.31%, against 3.45% at -40 C, and the first set of plateaus, placed at up to 0.7 of the -40 C half width, all slipped or walked.

## Cause

The blend timing at which the kept decision changes (the aperture) moves by 25 to 38 ps between -40 and 125 C at ss and ff, always toward zero when hot. At tt it moves by 6 to 14 ps.

| Aperture (ps) | -40 C | 27 C | 125 C | Read from |
|---|---|---|---|---|
| ff, 1.6 GHz | -32.4 | | +3.2 | code ramps |
| ff, 1.2 GHz | -38.0 | | -0.1 | code ramps |
| tt, 1.6 GHz | -30.7 | -31.2 | -25.5 | code ramps |
| tt, 1.2 GHz | -38.1 | -36.5 | -24.0 | code ramps |
| ss, 1.6 GHz | -29.4 | | -6.6 | held codes |
| ss, 1.2 GHz | -36.0 | | -4.0 | held codes |

The ss figures come from the bench of commit 4f8dc9b, which searched held codes, and the others from the bench of commits ec5f3b6 and ee1abec, which read the aperture from a ramp of one code a ring cycle that rises through the codes.

At ss, 1.6 GHz and 125 C the decision depends on the codes read before. The search of commit 4f8dc9b, which came to code 127 from codes 0, 1 and 64, read SAMPLE 0.50 at code 127 (blend timing -7.3 ps) and 1.00 at code 128, and put the aperture at -6.6 ps. The bench of commit 7e51a35, which came to code 127 from codes 0 and 64, read 1.00 there, its ramp put the aperture at -19.5 ps, and its held codes read 0.00 at code 115 (-23.2 ps), 0.50 at code 117 (-20.0 ps) and 1.00 from code 119 (-17.5 ps) up. The same cell and deck therefore decide both ways over about 12 ps of blend timing, so the master keeps some memory of its last decision when it is hot and slow, and the aperture that a rising ramp or a rising search reads is the upper edge of that band.

Reading the master's own output half an input period after each decision on the same 125 C ramp at ff gave +1.6 to +3.2 ps as well, so the move lies in the master's decision and not in the slave, the hold latch or the strongarm. The detector alone on sine drives (stages 1 to 3 through 3 kohm, the receiver through 1 kohm, 0.15 V a side, code 128, the master read half an input period after each decision, scratch deck in build/ and not kept in the project) gave -29.1 ps at -40 C and -27.6 ps at 125 C at ff and 1.6 GHz, with the slave and the hold latch agreeing. The latch on its own therefore does not move, and the cause lies in the waveforms that reach it in the reduced deck (the receiver's and the ring's edges and common modes at temperature, and the bias they set). It has not been found. A reset of the master's outputs at the start of each tracking phase, or a faster master load, would be the next attempt, and the bench can read the band itself by ramping the codes down as well as up.

## Effect

With a gain of about 20 ps per % at tt and ss and 29 ps per % at ff and 1.6 GHz, a 35 ps move of the aperture is 1.2 to 1.8% of detune. It is met at ss (3.0 and 8.4 degrees at -40 C), at tt (6.9 and 12.0 degrees at -40 C) and at ff and 1.2 GHz (3.8 degrees at 125 C), where part of it cancels against the other terms, and missed at ff and 1.6 GHz, where the hot lock range is narrow (figures in the note on the sampler bench).
