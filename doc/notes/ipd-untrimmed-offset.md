# Detector: the untrimmed offset misses 10 degrees

## What failed

With code 128 (an equal blend) the detector's flip lies 35.9 input degrees below the lock centre at tt and 1.6 GHz and 13.2 degrees below it at 1.2 GHz, against the limit of 10 (sampler bench, schematic, `signoff sim signoff/alnyx.toml sampler --corner tt`, the commit that adds this note).

## Cause

Three terms add up. At the Adler centre the blend stage's output crosses 50 ps after the clock stage's falling crossing at 1.6 GHz and 13 ps after it at 1.2 GHz, and the kept decision changes where the blend crosses 22 ps before the clock at both input ends (the aperture, the master's own tracking delay). The first term is the injection itself: stage 2 lags stage 1 by more than 45 ring degrees at the centre, and the blend's crossing is not a quarter input period after stage 1 there. It grows in input degrees with frequency, so no fixed delay in the clock path takes it out at both input ends.

## Attempts

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | master clocked by RXP and RXN directly | flip about 100 ps (58 input degrees) from the blend's crossing at tt and 1.6 GHz, held plateaus | scratch run of the reduced deck, not kept |
| 2 | clock stage equal to the blend stage | flip between -4% and -3% of detune at tt and 1.6 GHz with the lock range near -5% to +3.8%, about 40 degrees | scratch run of the reduced deck, not kept |
| 3 | clock stage with twice the blend stage's load | 35.9 degrees at 1.6 GHz and 13.2 at 1.2 GHz, tt | sampler bench, tt |
| 4 | cascoded blend and clock stage tails (note on the detector's cold timing) | +3.3 and +18.2 at tt, -6.9 and +9.3 at ss, +7.9 and +33.8 at ff (1.6 and 1.2 GHz) | sampler bench, detector of commit 4f8dc9b, benches of commits 70aa7a0, 2475dce and 34d96d9 |

The trim reaches 175 to 178 input degrees, and centring places the flip within 2.9 degrees of the centre at every corner and both input ends with the cascoded tails. The offset now misses only at 1.2 GHz, where it grows because the blend crosses later in input degrees at the lower input frequency. A blend weighted toward stage 1 at mid code would move the flip toward the centre at 1.6 GHz and past it at 1.2 GHz, so the row stays pending with its best figure.
