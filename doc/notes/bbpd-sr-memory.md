# bbpd: SR latch loading gave the comparator a memory

## What failed

With the NAND SR latch as first drawn, the decision threshold lay 31 ps (about 53 mV at the comparator inputs) from the blend midpoint, and it moved with the direction of the DIN ramp. After the first fix below, 6 ps of hysteresis remained between the rising and the falling ramp.

## Cause

The setb and resetb inputs drove the upper NMOS of each NAND stack. That device's source is grounded or floating depending on the state of Q, so the comparator output on the side of the held state carried more capacitance and fell more slowly. The comparator therefore favoured its previous answer.

A second path remained. Near metastability both comparator outputs sit close to 0.9 V for up to 100 ps. A 0.84 um input PMOS in each NAND was then strong enough to start flipping the latch, and the Miller charge at its gate pushed the comparator back toward the held state.

## Fix

The setb and resetb NMOS now sit at the grounded bottom of each stack (0.84 um), and the NAND input PMOS are 0.42 um. The hysteresis in tb_bbpd is within one 2 ps ramp step at tt, ss and ff. Q rises more slowly as a result, and the clock-to-Q at tt is about 400 ps after CKB.

## Run that showed it

The DIN ramp deck in the bbpd run folder at tt for the 31 ps threshold, and tb_bbpd at ff (figure hysteresis_ps) for the remaining 6 ps.
