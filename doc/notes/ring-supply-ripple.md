# Ring supply sensitivity

With VCTRL held to VDD by the 5 pF filter capacitor, the load gate drive is fixed and the symmetric-load ring should ignore supply ripple. What remains comes from currents that do not follow the supply exactly, from the replica loop that corrects them, and from nodes that are referred to ground while the ring follows VDD.

## Design

The replica amplifier is a folded cascode. Its low-threshold NMOS inputs (REP and VCTRL) fold into PMOS sources whose gate PB is referred to VDD, and PMOS cascodes carry the signal down into an NMOS mirror referred to ground, whose output is VBN. A supply step then moves both inputs, both fold nodes and both cascodes by the same amount, so it adds no offset, and the output mirror sits on the same ground as the tails that VBN drives. The amplifier runs at 40 uA, with 40 uA in each fold source.

The dummy injectors, the replica injector and the idle side of the injection switch take their gate from VCMR, a copy of VCM through 200 kohm with 1 pF to VDD. Above about 1 MHz VCMR follows VDD, as the receiver output does when injection is on.

The ring bench takes the ring's figure at the differential zero crossings of stage 1 and prints the figure at PH0 beside it (supply_ph0_mhz_per_v), because the phase buffer's delay moves with the supply on its own.

## What failed

The supply figures below are from the ripple run of the ring bench (20 mV at 10 MHz on VDD, VCTRL on 5 pF to VDD, schematic, scratch runs of the current deck at one band and VCTRL 0.85 V unless named otherwise).

| version | corner, band | PH0 | stage 1 nodes |
| --- | --- | --- | --- |
| pfet_01v8 loads, NMOS-input amplifier with PMOS mirror (ring bench) | tt / ss / ff | 179 / 100 / 137 MHz/V | not measured |
| lvt loads, folded cascode at 20 uA, injector gates on VCM | tt, band 2 | 40.8 MHz/V | 36.6 MHz/V |
| as above, injector source capacitor XCINJ returned to VSS | tt, band 2 | 44.2 MHz/V | not measured |
| injector gates on VCMR | tt, band 2 | 30.1 MHz/V | 6.4 MHz/V |
| injector gates on VCMR | ss, band 1 | 31.8 MHz/V | 19.2 MHz/V |
| injector gates on VCMR | ff, band 4 | 25.8 MHz/V | 6.3 MHz/V |
| amplifier at 40 uA | ss, band 1 | 30.0 MHz/V | 19.1 MHz/V |
| amplifier at 40 uA | ss, band 0 / band 3 | 53.8 / 27.7 MHz/V | 50.5 / 13.4 MHz/V |

A static test on the same deck (tt, band 2, VDD and VCTRL both raised by 20 mV, 80 ns runs) gave -7.6 MHz/V with VCM free to follow VDD and -50.6 MHz/V with VCM held. The receiver holds VCM on 2 pF to VSS, so at 10 MHz it moved only 2.6 mV for 20 mV of ripple. With the injector gates on VCM, the dummy and replica injectors then ran at a gate drive that moved with the tails, and the replica did not copy the ring's response to it. Returning the injector source capacitor to VSS changed nothing, so that capacitor is not the cause. VCMR removed the error at tt and ff.

At ss the residual rises with the frequency of the band. The replica error at 10 MHz fell from 0.22 to 0.135 mV when the amplifier current was doubled, which is worth about 6 MHz/V, but the figure at the stage 1 nodes did not move, so the amplifier's speed is not what sets it. The cause is not yet found.

The phase buffer adds its own term. In the tt run with VCMR its delay from the stage 1 crossing to PH0 was 438 ps and moved by 15 ps peak (30 ps peak-to-peak) for 20 mV, about 750 ps/V. That alone exceeds the 6 ps line of the deterministic jitter budget for the output buffers, and it is a property of the phase buffer, not of the ring.

## Status

The results of the ring bench at every corner are in the section below. You should rerun the ripple run at ss in bands 0 to 3 after any change to the ring stage, and next look at the stage's common-mode response at high frequency in the fast bands, where the swing no longer settles to the replica level.
