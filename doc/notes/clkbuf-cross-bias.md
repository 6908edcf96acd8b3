# clkbuf: biasing from the opposite sense node

## What failed

The self-bias resistor adds a phase lead at 300 to 400 MHz, because the square wave of the sense node reaches the gate as a triangle. The sense nodes of the two sides are complementary, so their square waves cancel if each gate is biased from both. Two versions were tried.

| Version | Own side | Opposite side | Result |
|---|---|---|---|
| Full cross bias | 162 kohm | 162 kohm | Replica latched, TAP stuck high at tt |
| Mixed bias | 108 kohm | 324 kohm | Works nominally, replica misses cycles with mismatch |

The mixed version halved the lead and brought the replica TAP delay within 60 ps of the 400 MHz TAP delay at tt (110 ps with own-side bias). In a tt_mm run with 4 replica instances, however, the replicas had TAP duty cycles between 11% and 51% that changed from cycle to cycle.

## Cause

With equal resistors the two gates are held at the same DC level, so nothing opposes a differential offset of the sense nodes, and the cross-coupled pair latches. The mixed version keeps half of the differential feedback, which is enough nominally. Device mismatch adds a differential offset of 15 to 45 mV at the gates, and the reduced feedback no longer holds the sense pair in its linear region against the latch when the input is only 150 mV.

## Fix

Each gate is again biased from its own sense node alone. You can only reduce the lead by a larger resistor-capacitor product, which is bounded by the 30 MHz high-pass corner.

## Run that showed it

tb_clkbuf at tt, ss and ff for the nominal figures. The failure showed in a scratch deck of 8 ring-driven and 4 replica-driven instances on the tt_mm models (rndseed 7), with the same drive as tb_clkbuf.
