# Phase labels of the ring taps

## What failed

With the first behavioural ring, the tracking sampler's two clocks (TAP7 and TAP0) came 225 ring degrees apart instead of 45, so the blended edge was nowhere near the receiver's zero crossing. This was seen on a 40 ns debug run of the behavioural loop at 1.6 GHz.

## Cause

The stand-in stage inverted, as a plain differential pair does, while the top level labels the taps as if every stage were non-inverting (SkP lags S(k-1)P by 45 degrees, PH0 to PH3 on S1 to S4 and PH4 to PH7 on their complements). With inverting stages the 45-degree sequence alternates polarity from stage to stage.

## Fix

The stand-in stage now has OUTP following INP, which matches the labels. The transistor ring must keep the same convention. Its stage outputs are named so that SkP lags S(k-1)P by a quarter of a half period, and the loop bench's PH edge count would catch a tap on the wrong polarity.
