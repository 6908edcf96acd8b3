# Detector: the blend stage's delay offset the flip

## What failed

The first version of the detector clocked its master latch straight from RXP and RXN. In a scratch run at tt and 1.6 GHz (reduced deck, schematic, held plateaus at code 128, deck not kept in the project), the blend stage's output crossed 49 to 51 ps after the blend of the ring nodes themselves, and the master decided on the blend stage's output, so the flip lay about 50 ps (29 input degrees) away from the point where the ring's blend met the receiver's crossing. With a clock stage equal to the blend stage (same loads) the residual was still 14 ps at the blend stage's crossing, and the master's kept decision changed only where the blend stage crossed about 35 ps before the clock, because the master holds the value it tracked about one load time constant before its clock edge.

## Cause

The data passes two RC poles before the decision (the blend stage's load and the master's own load), while the receiver's crossing reached the master's clock pair directly. The ring's slow edges also make the blend stage's delay longer than the same stage's delay on the receiver's steeper output.

## Fix

The master is clocked through one CML stage built like the blend stage (the same pair devices and tail units) with twice its load resistance and a common resistor that drops the clock's common mode by about 0.4 V. The clock then lags the receiver by about the sum of the two data poles, and since every resistor in both paths is the same poly, the two delays follow each other with corner and temperature. The slave is clocked by the receiver directly, because its timing only sets how long a decision is held. What remains of the path offset is measured by the sampler bench as the aperture (the blend timing at which the kept decision changes between adjacent codes) and taken out by the trim.
