# Presence samples across the lock range

The sampler bench holds the ring at five points across the lock range (0.8 and 0.4 of the half width either side of the centre, and the centre) with the three presence flops in the deck, and reads each flop's majority over the last 3.4 ring cycles of each plateau. A crossing is printed midway between two plateaus whose majorities differ, as a fraction of the half width (-1 at the low edge, +1 at the high edge), so it is known to 0.2 of the half width. The flops sample the receiver's replica at PH4 (PRESENT_A), at PH5 (PRESENT_B) and at the blend of PH4 and PH5 (QUARTER).

## Readings

Each cell gives PRESENT_A, PRESENT_B and QUARTER at that point of the half width (`signoff sim signoff/alnyx.toml sampler --corner tt`, `--corner ss`, `--corner ff`, schematic, 200 mVpp; a majority of 0.67 counts as high).

| Corner, input | -0.8 | -0.4 | 0 | +0.4 | +0.8 | Crossings |
|---|---|---|---|---|---|---|
| tt, 1.6 GHz | 1 1 0 | 1 0 0 | 1 0 0 | 1 0 0 | 1 0 0 | PRESENT_B at -0.6 |
| tt, 1.2 GHz | 0 1 1 | 1 1 0 | 1 1 0 | 1 0 0 | 1 0 0 | PRESENT_A and QUARTER at -0.6, PRESENT_B at +0.2 |
| ss, 1.6 GHz | 1 0 0 | 1 0 0 | 1 0 0 | 1 0 0 | 1 1 0 | PRESENT_B at +0.6 |
| ss, 1.2 GHz | 1 1 0 | 1 0 0 | 1 0 0 | 1 0 0 | 1 0 0 | PRESENT_B at -0.6 |
| ff, 1.6 GHz | 0 1 1 | 0 1 1 | 1 1 0 | 1 0 0 | 1 0 0 | PRESENT_A and QUARTER at -0.2, PRESENT_B at +0.2 |
| ff, 1.2 GHz | 0 1 0 | 0 1 1 | 0 1 1 | 0 1 1 | 1 1 0 | PRESENT_A at +0.6, QUARTER at -0.6 and +0.6 |

## What it shows

The slip detector's Gray count (PRESENT_A and QUARTER) does not step at all across the lock range at tt and 1.6 GHz or at ss, so no full turn can be counted there. At tt and 1.2 GHz both of its bits change between -0.8 and -0.4 of the half width, and at ff and 1.6 GHz between -0.4 and the centre, which the count takes as a jump of two steps with no direction, not as a step. At ff and 1.2 GHz the count reads positions 0, 1, 1, 1 and 3 (in the order 00, 01, 11, 10 of PRESENT_A and QUARTER), one step and then a jump of two between +0.4 and +0.8, and no full turn. A plateau spacing of 0.4 of the half width cannot tell a true jump from two steps closer together than that, so the jumps need a finer scan before they count against the detector.

PRESENT_A and PRESENT_B should differ wherever the clock is present, since they sample half an input period apart. They agree (both high) at -0.8 of the half width at tt and 1.6 GHz and at ss and 1.2 GHz, at +0.8 at ss and 1.6 GHz and at ff and 1.2 GHz, from -0.4 to the centre at tt and 1.2 GHz, and at the centre at ff and 1.6 GHz. There the clock-present signal reads the clock as absent with the clock present and the ring locked, so the loss detector would assert LOST after 8 divided cycles, at tt and 1.2 GHz and at ff and 1.6 GHz even at the lock centre. A likely cause, not yet checked on the flop alone, is that with CKA and CKB tied the flop weighs the replica's level against a clock blend that only starts to fall at the clock edge, so its decision is not symmetric about the replica's edge and it reads high over much more than half of the input period.

## Fix

The presence flops and the receiver replica were removed. Presence now comes from a CML divide-by-two and a TSPC chain on the receiver output (PRESCK, the input divided by 64), which does not depend on the ring's phase, and slips from a Gray count of the input divided by four sampled on PH4 and PH5. The design and its results are in the note on the presence divider and slip samplers.
