# Band plate bias

This note records the plate bias of the differential band bank, which is not in the ring at present (design note "Ring supply sensitivity", section on the differential bank withdrawn).

In the differential band bank each bit's switch joins the bottom plates of its capacitors on the two nodes of a stage. Nothing else fixes the DC level of those plates, so each plate needs its own bias. While the bit is set the plates must sit at VSS, for full gate drive on the switch. While it is clear they must sit high enough that the off switch stays off when the plate swings down with the ring node, about 0.4 V below its bias.

## First failure

The first version biased every plate with two long devices, an NMOS to VSS and a PMOS to VDD (W=0.42 L=4), both gated by the bit. A device of that length has about 14 fF of gate capacitance, more than the unit capacitor, and the device that is on in each state hangs it from the plate to its gate. The bank then loaded the ring in every state and slowed every band (band 0 at tt ran at 886 MHz at VCTRL 0.6 V against 1135 MHz before), and the channel charge of the on device followed the bit's drive and VDD. The ring bench gave 1.8, 16.3 and 6.0 MHz/V at tt, ss and ff (`signoff sim signoff/alnyx.toml ring --corner tt|ss|ff`, schematic), but scratch ripple runs with the pulls' grounds and the buffers' grounds moved with VDD showed that the low figures at tt and ff came from the pulls' own positive term partly cancelling the phase buffers' negative term, not from a quiet bank.

## Second failure

The second version hung every plate through 200 kohm of xhigh poly from an inverter of the bit, so the plates of a clear bit sat at VDD. The bands came back to their old frequencies (band 0 at tt 1166 MHz at 0.6 V, band 3 at 400 MHz at 0.872 V), and the ring bench's rows held. The lock-range bench at ss (`signoff sim signoff/alnyx.toml lockrange --corner ss`, schematic) then gave 4.4% at 1.6 GHz against 8.4% before. Its band search steps through the eight bands in one transient, three ring cycles a band, and read band 2 at 517 to 619 MHz and band 4 above band 0 at 0.85 V, where the ring bench reads 368 and 251 MHz, so it chose band 3 and centred at 0.643 V. When a bit rises, its switch sees no gate drive until the plates have fallen from VDD below VDD minus a threshold through 200 kohm, which takes several times 200 kohm by 40 fF (8 ns) for the four-unit bit. The band search of the logic counts for 2.56 us a band and would not see this, but the plates must still follow a band change within a ring cycle or two.

## Fix

The plates of a clear bit then sat at VDD/2, from a divider of two 400 kohm resistors on each bit's bias line, which the bit pulled to VSS through a minimum NMOS when it was set. A rising bit then found its switch already above threshold, with 0.86 to 0.95 V of gate drive, and the plate of an off switch stayed about 0.5 V above ground at the bottom of its swing. The dividers drew 2.3 uA a bit while it was clear and 4.3 to 4.7 uA while it was set, at most 14 uA for the three bits.
