# Tracking sampler: no trim code at ff and 1.2 GHz

## What failed

At ff and 1.2 GHz the CI run of the sampler bench found no trim code whose flip lies inside the lock range. Its flop ramps put the flip at +60.5 ps at code 0, +62.4 ps at code 128 and +68.0 ps at code 255, while TAP0's lag on the TAP7/TAP1 midpoint stays between -13.8 and +1.7 ps across the lock range. At ff and 1.6 GHz the same ramps give -22.4 to +25.9 ps over the trim, and at ss and 1.2 GHz -28.0 to +36.5 ps.

## Cause

The flop, not the trim or the bench, fails at a 300 MHz clock at ff. A held deck of the flop alone (one bbpd at code 128, DIN held at a fixed lag on the blend midpoint, ff at -40 C and 1.89 V) shows the comparator inputs at the CKB edge:

| Clock | DIN lag | blend at CKB | rblend at CKB | Q |
|---|---|---|---|---|
| 300 MHz | 0 ps | 1.024 V | 1.027 V | high |
| 300 MHz | +60 ps | 1.024 V | 1.134 V | high |
| 400 MHz | 0 ps | 1.206 V | 1.218 V | high |
| 400 MHz | +60 ps | 1.206 V | 1.345 V | low |

The blend legs (XRA, XRB and their replicas, 118 kohm) discharge the blend for a quarter of the ring period before CKB rises. At ff the legs are fast and at 300 MHz the quarter period is long, so both inputs of the comparator are near 1.0 V at the decision and fall to about 0.75 V within 100 ps. The input pair then has little overdrive, the decision comes late, when the difference between the two inputs has shrunk, and a 110 mV difference at the edge no longer flips Q. The trim current on the blend has the same small effect, so the trim moves the flip by 0.031 ps a code instead of about 0.19.

With the four legs lengthened from l=16 to l=24 in a copy of the cell (not committed), the same flop ramps at ff and 300 MHz gave flips of -60.1, -5.1 and +42.4 ps at codes 0, 128 and 255 (0.40 ps a code), so the trim works again and reaches the ring's lag.

## Fix

None here, because the blend legs and their time constant are not part of the trim. The blend time constant must be sized for the longest quarter period (300 MHz) at ff as well as for the comparator's input level at 400 MHz at ss, and the trim step re-checked at ss afterwards (at most 5 input degrees), since the step in ps scales with the blend's time constant. The model bench fits the flop, so its fit changes with the cell.
