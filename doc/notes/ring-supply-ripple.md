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

## Band bits held at a fixed level

With the band bits held at the corner's supply, the ring bench gave these figures for the ring with the folded-cascode amplifier at 40 uA and VCMR (`signoff sim signoff/alnyx.toml ring --corner tt|ss|ff`, schematic).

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

## Where the residual comes from

A static test separates the terms. Each scratch run takes the ring bench's deck at the band and VCTRL where the bench puts 400 MHz, runs it twice for 50 ns, the second time with VDD and VCTRL 50 mV higher, and takes the frequency at stage 1 from 15 ns on. In the last three columns the ground terminal of one group of devices is raised with VDD as well, so that group no longer sees the step, and its share is the difference from the first column. The band bits stay at the corner's supply in these runs.

| corner, band, VCTRL | whole deck | buffer grounds raised | band switch sources and bodies raised | input pair bodies raised |
| --- | --- | --- | --- | --- |
| tt, band 3, 0.866 V | -21.8 MHz/V | +8.2 MHz/V | -15.1 MHz/V | -35.1 MHz/V |
| ss, band 2, 0.792 V | +5.0 MHz/V | +19.8 MHz/V | +22.5 MHz/V | -5.5 MHz/V |
| ff, band 7, 0.837 V | -11.9 MHz/V | +10.3 MHz/V | -7.7 MHz/V | not run |

The phase buffers take -30, -15 and -22 MHz/V at tt, ss and ff, the bodies of the input pairs +13 and +10.5 MHz/V at tt and ss, and the band switches -6.7, -17.5 and -4.2 MHz/V. Raising the ring's wire capacitors with VDD changed nothing (-21.7 MHz/V at tt). The terms are large, of both signs and of different weight at each corner, which is why the residual stays between 15 and 18 MHz/V with an in-phase part whose sign changes.

The band switch term is the gate drive of the switches that are on, because raising their sources lowered it. In the chip the logic drives the band bits from VDD, so their gate drive rises with VDD instead. With the bits raised with VDD the whole-deck figure went from -21.8 to -29.3 MHz/V at tt and from +5.0 to -10.9 MHz/V at ss, and the ripple run of the ring bench now drives every set bit from the rippling supply.

The bottom plates of the switches that are off swing below ground, from -0.48 to +0.26 V at tt (band 3, bit 2) and from -0.43 to +0.25 V at ss (band 2, bits 0 and 2), so those switches conduct at the bottom of every cycle. Holding every plate up through an ideal 20 Mohm to VDD moved the static figure only from -21.8 to -20.8 MHz/V at tt and from +5.0 to +6.8 MHz/V at ss, so this is not the cause, although the plates should still be biased when the bank is drawn.

The buffer term is the Miller charge of the buffer's first inverter. Its output swings from rail to rail, so the charge that its gate-drain capacitance draws through the 11 fF coupling capacitor at every ring edge grows with VDD. Ideal capacitors from gate_p to sense_n and from gate_n to sense_p, which return the opposite charge, show this.

| buffer change, band bits at the corner's supply unless named | tt, band 3, 0.866 V | ss, band 2, 0.792 V | free-running at tt |
| --- | --- | --- | --- |
| none | -21.8 MHz/V | +5.0 MHz/V | 400.2 MHz |
| coupling capacitor halved (couple=1.6) | -32.6 MHz/V | not run | 392.0 MHz |
| 1 fF neutralizing capacitors | +47.0 MHz/V | not run | 407.8 MHz |
| none, band bits on VDD | -29.3 MHz/V | -10.9 MHz/V | 400.2 MHz |
| 0.4 fF neutralizing capacitors, band bits on VDD | +2.3 MHz/V | +12.9 MHz/V | 405.7 MHz |

A smaller coupling capacitor is worse, because the smaller gate swing keeps the inverter longer in its high-gain region.

## Ripple runs with the band bits on VDD

These scratch ripple runs are the ring bench's ripple run (40 ns lead, two cycles, schematic) with the set band bits on the rippling supply.

| corner, band, VCTRL | stage 1 nodes | in phase with the ripple | in quadrature |
| --- | --- | --- | --- |
| tt, band 3, 0.8666 V | 26.0 MHz/V | -25.1 MHz/V | 6.8 MHz/V |
| ss, band 2, 0.7923 V | 4.3 MHz/V | -2.1 MHz/V | 3.7 MHz/V |
| ff, band 7, 0.8368 V | 18.3 MHz/V | -15.8 MHz/V | 9.4 MHz/V |

Scaled from the static slopes of the neutralizing capacitors, the in-phase part would fall inside the row at tt for 0.23 fF or more, at ss for 0.19 fF or less, and at ff for about 0.16 to 0.32 fF with the slope of tt or of ss (not measured at ff), where the quadrature part of 9.4 MHz/V leaves almost no room. Ripple runs with ideal 0.21 fF neutralizing capacitors confirmed this.

| corner, band, VCTRL, band bits on VDD | stage 1 nodes | in phase | in quadrature | free-running |
| --- | --- | --- | --- | --- |
| tt, band 3, 0.8666 V, 0.21 fF | 10.6 MHz/V | -7.3 MHz/V | 7.6 MHz/V | 403.3 MHz |
| ss, band 2, 0.7923 V, 0.21 fF | 12.0 MHz/V | +11.3 MHz/V | 4.2 MHz/V | 400.6 MHz |
| ff, band 7, 0.8368 V, 0.21 fF | 12.3 MHz/V | -8.2 MHz/V | 9.1 MHz/V | 404.5 MHz |
| tt, band 3, 0.8666 V, first inverter of every buffer at half width | 22.2 MHz/V | +20.5 MHz/V | 8.5 MHz/V | 430.1 MHz |

Halving the width of the first inverter also lightened the ring, which then ran at 430 MHz at the same VCTRL, so it would move every band, and it overshot to the other sign. No single value of the neutralizing capacitors meets every corner, and a capacitor that cancels the buffer's term against the switches' and the bodies' terms would only balance mechanisms that move differently over the corners. The ring and the buffer are therefore left as they are.

## The quadrature part

The part in quadrature grows with the capacitance that the band bank switches in (3.7 MHz/V with two units at ss, 6.8 MHz/V with three at tt, 9.4 MHz/V with seven at ff), because a bank that is on hangs its capacitors from each ring node to ground, so the supply's slope draws a common-mode current through the loads that the replica does not see. Ripple runs at ff with one group of grounds on the rippling supply, and the set bits on it too, separate it.

| run, band bits on VDD | stage 1 nodes | in phase | in quadrature |
| --- | --- | --- | --- |
| ff, band 7, 0.8368 V, as the bench | 18.3 MHz/V | -15.8 MHz/V | 9.4 MHz/V |
| the same, buffer grounds rippled | 12.8 MHz/V | +8.3 MHz/V | 9.8 MHz/V |
| the same, input pair bodies rippled | 28.8 MHz/V | -27.2 MHz/V | 9.4 MHz/V |
| the same, band switch sources and bodies rippled | 12.6 MHz/V | -12.1 MHz/V | 3.5 MHz/V |
| tt, band 3, 0.8666 V, band switch sources and bodies rippled | 20.9 MHz/V | -20.9 MHz/V | 1.2 MHz/V |
| ss, band 2, 0.7923 V, band switch sources and bodies rippled | 9.5 MHz/V | +9.5 MHz/V | -0.1 MHz/V |
| tt, band 3, 0.8666 V, the same with 0.15 fF neutralizing capacitors | 8.0 MHz/V | -7.9 MHz/V | 1.6 MHz/V |

A differential bank, with each bit's switch between the bottom plates of its capacitors on the two nodes of a stage, would present no capacitance to the common mode and so remove most of the quadrature part. With that part gone the in-phase part still differs by about 30 MHz/V between tt and ss, which is more than one neutralizing capacitor can span (ss reaches 9.5 MHz/V with none, tt needs about 0.15 fF), so the ring also needs the buffer's Miller charge and the bodies' term removed at their source before the row can be met at every corner.

## The differential band bank

The single-ended bank was replaced for a time by a differential bank, with the same capacitors and switch widths. Each bit's switch joined the bottom plates of its capacitors on the two nodes of a stage, so the bank loaded only the differential mode. The plates hung through 200 kohm from a bias line at VSS while the bit was set and at VDD/2 while it was clear. A switch in series with two plates gives each node half the resistance of a grounded switch of the same size, so the bank's capacitance also depends less on the switch's gate drive. Two versions of the plate bias failed before that divider (see the note on band plate bias). The ring bench gives these figures (`signoff sim signoff/alnyx.toml ring --corner tt|ss|ff`, schematic, set band bits on the rippling supply). The split into the parts in phase and in quadrature with the ripple comes from scratch ripple runs of the same deck at the same band and VCTRL, which read within 0.2 MHz/V of the bench (4.5 MHz/V at ff).

| corner | band, VCTRL | stage 1 nodes | in phase | in quadrature | PH0 |
| --- | --- | --- | --- | --- | --- |
| tt | band 3, 0.8708 V | 13.7 MHz/V | -13.5 MHz/V | 2.5 MHz/V | 28.6 MHz/V |
| ss | band 2, 0.7961 V | 12.8 MHz/V | +12.4 MHz/V | 3.2 MHz/V | 26.9 MHz/V |
| ff | band 7, 0.8340 V | 4.3 MHz/V | +3.9 MHz/V | 2.1 MHz/V | 21.7 MHz/V |

The part in quadrature fell from 6.8 to 2.5 MHz/V at tt, from 3.7 to 3.2 MHz/V at ss and from 9.4 to 2.1 MHz/V at ff, as expected of a bank that no longer sits on the common mode. The worst corner improved from 26.2 to 13.7 MHz/V, but ss, which read 4.2 MHz/V only because the single-ended bank's negative term cancelled a positive one, then missed as well. Every other row of the ring bench holds, and the lock-range bench at ss (`signoff sim signoff/alnyx.toml lockrange --corner ss`, schematic) gives 7.6% at 1.6 GHz (band 2, 0.796 V) and 11.6% at 1.2 GHz (band 3, 0.835 V), against 8.4% and 12.4% with the single-ended bank. The power bench at tt gives 5.60 mW, and the plate dividers draw at most 14 uA.

| row | tt before / after | ss before / after | ff before / after |
| --- | --- | --- | --- |
| input_range_low | 0.444 / 0.444 GHz | 0.444 / 0.444 GHz | 0.741 / 0.750 GHz |
| input_range_high | 4.54 / 4.63 GHz | 3.36 / 3.44 GHz | 6.47 / 6.57 GHz |
| band_overlap | 55.4 / 51.6% | 24.8 / 19.7% | 89.1 / 84.5% |
| band_hold | 10.15 / 9.13% | 5.84 / 6.16% | 3.86 / 4.70% |
| ring gain in band 3 | -883 / -817 MHz/V | -574 / -508 MHz/V | -1201 / -1110 MHz/V |

The figure depends strongly on VCTRL. Scratch ripple runs at ss, each at the VCTRL that gives 400 MHz in its band, gave these figures.

| ss, band, VCTRL | stage 1 nodes | in phase | in quadrature |
| --- | --- | --- | --- |
| band 0, 1.110 V | 31.9 MHz/V | -31.8 MHz/V | 1.4 MHz/V |
| band 1, 0.939 V | 9.1 MHz/V | -9.1 MHz/V | 1.2 MHz/V |
| band 2, 0.796 V | 12.8 MHz/V | +12.4 MHz/V | 3.2 MHz/V |
| band 3, 0.641 V | 66.0 MHz/V | +66.0 MHz/V | 1.5 MHz/V |

The static method above splits the in-phase part (50 mV steps, 50 ns runs, frequency from 15 ns on, band bits on VDD). These runs were made with the second plate bias, whose clear plates sat at VDD, at the VCTRL where that version ran at 400 MHz. The tail column raises the grounds of the tails, the injector sources, the replica's tail and injector source and the amplifier's output mirror together, so that VBN keeps its relation to the tails.

| corner, band, VCTRL | whole deck | buffer grounds raised | input pair bodies raised | tail grounds raised |
| --- | --- | --- | --- | --- |
| tt, band 3, 0.872 V | -17.6 MHz/V | +11.0 MHz/V | -28.1 MHz/V | -28.0 MHz/V |
| ss, band 1, 0.942 V | -14.4 MHz/V | +11.8 MHz/V | -23.6 MHz/V | -19.4 MHz/V |

The phase buffers take -28.6 and -26.2 MHz/V at tt and ss, the bodies of the input pairs +10.5 and +9.2 MHz/V, and the output conductance of the tails +10.4 and +5.0 MHz/V, which leaves -9.9 and -2.4 MHz/V for the rest. The buffer's term is now the largest, nearly the same at both corners, and negative. The two positive terms partly cancel it, so removing either of them alone makes the figure worse.

## Attempts on the remaining terms

These scratch ripple runs were made with the first differential bank, whose long pull devices added a positive term of their own, at the VCTRL that gives 400 MHz in the band named. The figures in parentheses are the parts in phase and in quadrature.

| change on top of the first differential bank | tt, band 3 | ss, band 1 | ff, band 7 |
| --- | --- | --- | --- |
| none | 6.8 MHz/V (-6.4, +2.4) at 377 MHz | 16.0 MHz/V (+15.8, -2.5) | 6.2 MHz/V (-3.1, +5.4) at 398 MHz |
| tails and injector sources W=8 L=1, replica W=4 L=1 | 9.4 MHz/V (-9.0, +2.6) | 5.3 MHz/V (+5.3, +0.3) | 16.8 MHz/V (-15.0, +7.6) |
| the same and 0.42 um NMOS neutralizers in each buffer | 9.0 MHz/V (+8.2, +3.6) | 22.0 MHz/V (+21.9, +1.0) | 9.7 MHz/V (-5.9, +7.7) |
| the same and input pair bodies on their tail nodes | 13.3 MHz/V (+12.2, -5.3) | 12.0 MHz/V (+11.8, -2.6) | 13.6 MHz/V (+11.4, -7.3) |

The longer tails removed about 10 MHz/V of the positive tail term at ss and 12 MHz/V at ff. The neutralizers are NMOS devices (W=0.42 L=0.15) with the gate on one side's gate node and source and drain on the other side's sense node, so that their overlap charge opposes the Miller charge of the first inverter. The input pairs' bodies were tied to their tail nodes, as in an isolated p-well, with an estimated 45 fF from each tail node to the deep n-well at VDD (25 fF on the replica's tail). That tie moved the in-phase part by +4 MHz/V at tt and by -10 MHz/V at ss, against a static body term of the same sign at both corners, and added a negative part in quadrature, so it was not kept.

With the second plate bias the same neutralizers gave 5.5 MHz/V (+4.4 in phase) at tt, band 3, 0.872 V and 13.5 MHz/V (+13.4) at ss, band 1, 0.942 V, against -14.7 and -12.3 MHz/V in phase without them. They moved the in-phase part by +19.1 MHz/V at tt and +25.7 MHz/V at ss, while the buffer's own term is -28.6 and -26.2 MHz/V there, so a device capacitor does not follow the first inverter's Miller charge from corner to corner. They were not kept, and neither were the longer tails, because with the buffer's term in place they only make the figure more negative.

## Status with the differential bank

With the differential bank the ring bench gave 13.7, 12.8 and 4.3 MHz/V at tt, ss and ff at stage 1 (28.6, 26.9 and 21.7 MHz/V at PH0), so `ring_supply` misses at tt and ss. The band bank no longer takes part, and the part in quadrature is small. What remains is the phase buffers' term of about -27 MHz/V against the input pairs' bodies and the tails' output conductance at +5 to +10.5 MHz/V each. You should next replace the buffer's first stage by one whose output swing does not scale with VDD (the Miller charge and the self-bias resistor both carry the rail-to-rail swing of the sense node back to the gate), and then remove the body and tail terms together. At ss the figure runs from -32 to +66 MHz/V in phase over bands 0 to 3, with the sign changing between 0.94 and 0.80 V of VCTRL, so check every band at ss after each change, not only the band that the bench picks. Note that the lock-range bench's band search at 1.6 GHz chose band 2 at 0.796 V at ss, where the ripple run reads 12.8 MHz/V.

## Differential bank withdrawn

The differential bank was taken out of circuits/ring.spice again, and the ring is back on the single-ended bank, which gives 26.2, 4.2 and 18.2 MHz/V at tt, ss and ff. In the clean-clone CI run of commit ac42d25, which carried the differential bank with the re-sized tracking flop and the model bench's fit at the injected centre, the stage-delay detector lost its slope. The model bench fitted the PH0 lag at 1.6 GHz as +11.0 ps at the centre and -1.32 ps/% at tt and -35.2 ps and -2.93 ps/% at ff, where the single-ended bank had given +3.45 ps and +1.91 ps/% at tt and -2.47 ps and +2.15 ps/% at ff (CI run of commit bc94d3f). The sampler bench read the ring's lag slope at the sampler inputs as +0.14 ps/% at tt and 1.6 GHz and -2.94 ps/% at ss and 1.6 GHz. With the slope's sign reversed the model's tracking loop walked to a lock edge at tt and ff (tracking lock at its 6 us bound), and at ss the model bench stopped in its noise estimate. The lock range at tt and 1.6 GHz also fell from 8.05% to 6.43% (model bench's Adler fit). Both figures come from transistor runs of the schematic.

The bank changes the asymmetry of the injected stage against its neighbours, which this detector reads, so any change of the ring's load can move the detector's zero and slope. The bank cannot return before the tracking detector tolerates it.

## Phase buffer with an input pair

This buffer was tried on the single-ended bank and is not in circuits/clkbuf.spice yet. Its first stage was a low-threshold NMOS pair (W=2 L=0.5) with 12 kohm poly loads from VDD and a 40 uA tail mirrored from a resistor reference, DC-coupled to the ring node. Its outputs swing by the tail current alone and hang from VDD as the ring nodes do, and the self-biased inverters couple from the pair's outputs, so their rail-to-rail Miller charge and self-bias current no longer reach the ring node. The ring bench gives these figures (`signoff sim signoff/alnyx.toml ring --corner tt|ss|ff`, schematic). The static split and the scratch ripple runs per band at ss were not run with this buffer, so the margin at the other bands is not known, and at ff the row holds by only 0.34 MHz/V.

The first column of each corner gives the differential bank's figures with the present buffer, the second the single-ended bank's with the input-pair buffer. The single-ended bank with the present buffer gives 26.2, 4.2 and 18.2 MHz/V at stage 1 (CI run of commit bc94d3f).

| row | tt, differential bank / input-pair buffer | ss | ff |
| --- | --- | --- | --- |
| ring_supply, stage 1 | 13.7 / 6.5 MHz/V | 12.8 / 8.9 MHz/V | 4.3 / 9.66 MHz/V |
| supply at PH0 | 28.6 / 24.6 MHz/V | 26.9 / 26.8 MHz/V | 21.7 / 21.1 MHz/V |
| input_range_low | 0.444 / 0.422 GHz | 0.444 / 0.291 GHz | 0.750 / 0.750 GHz |
| input_range_high | 4.63 / 4.00 GHz | 3.44 / 2.93 GHz | 6.57 / 5.77 GHz |
| band_overlap | 51.6 / 34.4% | 19.7 / 31.2% | 84.5 / 65.8% |
| band_hold | 9.13 / 7.82% | 6.16 / 14.4% | 4.70 / 9.65% |
| ring gain in band 3 | -817 / -816 MHz/V | -508 / -565 MHz/V | -1110 / -1132 MHz/V |

In `tb_clkbuf` at tt (TAP into 26.8 fF) the buffer's delay to OUT rose from 376 to 442 ps, its duty is 50.4% (51.0% before), its input capacitance 4.34 fF (3.87 before), its power 0.46 mW (0.36 before), and the TAP edge from 10 to 90% is 183 ps rising and 122 ps falling, as before.

The buffer is not adopted yet. It delays the phases by 66 ps more, its tail and loads change every tap edge that the stage-delay detector reads, and the sampler, model, lock-range and loop benches were not run with it. The differential bank showed that a change of the ring's loads can reverse that detector's slope, so those benches must pass with the buffer before it replaces the present one.

## Differential phase buffer and the replica band bank

The phase buffer is now an input pair with mirrors (see the note on the phase buffer's supply sensitivity). Its input pair is DC-coupled to the ring nodes and its drains sit on diodes from VDD, so the Miller term of the former buffer is gone. The ring bench then gave 8.68, 2.85 and 11.69 MHz/V at tt, ss and ff at stage 1 (commit 0e86cbc, schematic). Scratch ripple runs of the bench's deck split the ff figure into -3.0 MHz/V in phase and +11.5 MHz/V in quadrature, which is the bank's term described above. Returning the ring's wire capacitors to VDD instead of VSS moved it only to 11.39 MHz/V (+11.0 in quadrature), so those capacitors were left on VSS.

The replica half-stage now carries one ring node's band bank, with the same capacitors and switches on the same bits. A bank that is on draws its capacitors' current under the supply slope through the loads, and the replica amplifier corrects VBN for it only if REP sees the same load. Scratch ripple runs of the bench's deck with the bank on REP gave these figures.

| corner, band bits on VDD | no replica bank | half a node's bank | one node's bank |
| --- | --- | --- | --- |
| tt | 8.68 MHz/V | not run | 4.26 MHz/V (-4.3 in phase, +0.1 in quadrature) |
| ss | 2.85 MHz/V | not run | 2.91 MHz/V (+1.2, -2.6) |
| ff | 11.69 MHz/V (-3.0, +11.5) | 7.74 MHz/V (-3.2, +7.1) | 4.09 MHz/V (-3.3, +2.4) |

The bank adds no DC current, so VBN, the bands and the gains are unchanged at their operating points. It slows the replica loop by up to seven units of capacitance on REP. The ripple runs and the ring bench's runs settled without ringing, but the loop's phase margin with the bank was not measured.

## Status

The ring carries the single-ended bank, the replica band bank and the input-pair phase buffers. The ring bench gives these figures with the set band bits on the rippling supply (`signoff sim signoff/alnyx.toml ring --corner tt|ss|ff`, schematic, the commit that adds the replica bank). `ring_supply` is met at every corner.

| corner | band, VCTRL | stage 1 nodes | PH0 |
| --- | --- | --- | --- |
| tt | band 3, 0.8271 V | 3.90 MHz/V | 5.10 MHz/V |
| ss | band 1, 0.8699 V | 2.84 MHz/V | 1.69 MHz/V |
| ff | band 6, 0.8613 V | 3.94 MHz/V | 5.23 MHz/V |

The per-band survey at ss that the section on the differential bank asks for was not run with this ring, and neither were the sampler, lock-range and loop benches.
