# Ring supply sensitivity

With VCTRL held to VDD by the 5 pF filter capacitor, the load gate drive is fixed and the symmetric-load ring should ignore supply ripple. What remains comes from currents that do not follow the supply exactly, from the replica loop that corrects them, and from nodes that are referred to ground while the ring follows VDD.

## Design

The replica amplifier is a folded cascode. Its low-threshold NMOS inputs (REP and VCTRL) fold into PMOS sources whose gate PB is referred to VDD, and PMOS cascodes carry the signal down into an NMOS mirror referred to ground, whose output is VBN. A supply step then moves both inputs, both fold nodes and both cascodes by the same amount, so it adds little offset (0.07 mV at tt and 0.19 mV at ss for a 20 mV step), and the output mirror sits on the same ground as the tails that VBN drives. The amplifier runs at 40 uA, with 40 uA in each fold source.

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

At ss the residual rises with the frequency of the band, and it is in phase with the ripple, not with its slope. Three more scratch runs at ss, band 2 and VCTRL 0.792 V (where the ring bench puts 400 MHz) narrowed it down.

| run at ss, band 2, 0.792 V | stage 1 nodes |
| --- | --- |
| ripple run as in the ring bench | 15.7 MHz/V |
| the same with the phase buffers on a separate quiet supply | 30.0 MHz/V |
| the same with no ripple, fitted in the same way | 0.1 MHz/V |
| static, VDD and VCTRL raised by 20 mV | 7.0 MHz/V |

The static figure is mostly the amplifier's offset, which moved by 0.19 mV for the 20 mV step. The run without ripple rules out the start of the run. The run with quiet buffers doubled the figure, so the buffers' input network (11 fF into an inverter biased through 330 kohm) takes part in the ring's response at 10 MHz. The mechanism is not yet separated. The replica error at 10 MHz fell from 0.22 to 0.135 mV when the amplifier current was doubled, which is worth about 6 MHz/V, but the figure at the stage 1 nodes did not move, so the amplifier's speed is not what sets it. The cause is not yet found.

The phase buffer adds its own term. In the tt run with VCMR its delay from the stage 1 crossing to PH0 was 438 ps and moved by 15 ps peak (30 ps peak-to-peak) for 20 mV, about 750 ps/V. That alone exceeds the 6 ps line of the deterministic jitter budget for the output buffers, and it is a property of the phase buffer, not of the ring.

## Status

The ring bench gives these figures for the ring with the folded-cascode amplifier at 40 uA and VCMR (`signoff sim signoff/alnyx.toml ring --corner tt|ss|ff`, schematic).

| corner | band, VCTRL | stage 1 nodes | PH0 |
| --- | --- | --- | --- |
| tt | band 3, 0.866 V | 18.0 MHz/V | 33.3 MHz/V |
| ss | band 2, 0.792 V | 15.7 MHz/V | 28.0 MHz/V |
| ff | band 7, 0.837 V | 14.7 MHz/V | 28.1 MHz/V |

Two more scratch runs at tt, band 3 and 0.866 V, where the bench puts 400 MHz, show that the term is mostly static there.

| run at tt, band 3, 0.866 V | stage 1 nodes |
| --- | --- |
| ripple run as in the ring bench | 18.0 MHz/V |
| the same with the phase buffers on a separate quiet supply | 14.3 MHz/V |
| the same with each buffer replaced by 10 fF | 12.4 MHz/V |
| static, VDD and VCTRL raised by 20 mV | -21.0 MHz/V |

In the static run the amplifier's offset moved by only 0.07 mV (about 3 MHz/V), so most of the term comes from the ring stage itself at a fixed load drive. The tail's output conductance was a candidate, because in the ripple runs the tail node of stage 2 moved 17.3 mV for 20 mV while the replica's tail node follows REP. Tails and injector sources of W=8 L=1 (replica W=4 L=1) made it worse, -30.3 MHz/V static and 27.9 MHz/V in the ripple run at the same point, so the tails were left at W=4 L=0.5 and the cause is still open. The device junctions are not the cause either: the same static run with every junction area and perimeter of the ring set to zero gave -22.4 MHz/V. What remains to separate are the gate capacitances of the input pairs, the band bank's switches and capacitor plates, and the phase buffer inputs.

The ring misses 10 MHz/V at every corner. Note that the tt scratch run in band 2 at 0.85 V gave 6.4 MHz/V, so the figure also depends on the band and VCTRL that the bench picks. You should rerun the ripple run at ss in bands 0 to 3 after any change to the ring stage or the phase buffer, and next look at the buffer's input bias (a bias that follows VDD at 10 MHz, or a lower coupling into the ring) and at the stage's common-mode response in the fast bands, where the swing no longer settles to the replica level. The phase buffer's own 750 ps/V is the larger term at PH0 and is a matter for the buffer.
