# Presence divider at the fast and hot crossing

## What failed

A standalone deck of the receiver, the divide-by-two and the chain, with two slip samplers as the Gray load, was run at ff with the temperature set to 125 C (1.89 V, 1.6 GHz, 200 mVpp, schematic, a scratch deck not kept in the project). The divide-by-two's OUTB converter never toggled. Its input node db swung between 1.39 and 1.70 V, above the trip point of the inverter that follows it, while OUT's node cb swung between 0.79 and 1.11 V and still crossed.

With the first chain (commit b81e303) only GRAY0 stopped there, since PRESCK and GRAY1 came from OUT. With the Johnson pair (commit 8ddca6d) flop b is clocked on OUTB, so GRAY0, GRAY1 and PRESCK all stop, and the logic would read the clock as absent.

At 1.2 GHz and the same corner the divide-by-two itself does not divide (run with the Johnson pair). The slave latch's shifted outputs swing 29 mV, equal on both sides, so neither converter moves, although the receiver's outputs swing 0.3 V each there.

## Cause

At 1.6 GHz the receiver's outputs swung only 0.2 V each and sat 0.11 V apart (rxp 1.27 to 1.47 V, rxn 1.39 to 1.59 V). The deliberate input offset is amplified at the receiver's full DC gain, while the 1.6 GHz signal sees a gain that falls when the devices are hot, so the clock pair of the divide-by-two was not fully steered. The slave latch's shifted outputs then swung 76 mV with 42 mV between them, which is enough for one converter and not for the other. At 1.2 GHz the receiver's swing is larger, so the latches themselves lack the loop gain to regenerate when hot (40 uA tails into 8.3 kohm loads). The receiver's own margin at 1.6 GHz is covered in the note on the receiver's rest state.

## Status

Not fixed. The ff corner of the sign-off runs at -40 C, so no presence figure in CI is taken at this point, but the product must divide there. A fix needs latches with more loop gain when hot, a receiver that keeps its 1.6 GHz swing when hot, and converters that trip on a small swing. Clocking both flops of the pair from OUT's two edges would keep PRESCK running there, but it would put OUT's duty-cycle error between the two Gray bits.
