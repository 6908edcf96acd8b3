# Ring supply sensitivity

With VCTRL held to VDD by the 5 pF filter capacitor, the load overdrive is fixed and the symmetric-load ring should ignore supply ripple. What remains comes from currents that do not follow the supply exactly, and from the replica loop that corrects them.

## Method

The scratch supply deck finds the VCTRL for 400 MHz, then measures the frequency at two DC points with VDD, VCTRL and VCM all raised by 20 mV. It then applies 20 mV of 10 MHz ripple to VDD with VCTRL held only by the 5 pF capacitor and VCM following VDD, and fits the 10 MHz component of the cycle-by-cycle frequency. All figures below are at tt, band 1 or 2, 400 MHz.

## What failed

| version | static | 10 MHz ripple |
| --- | --- | --- |
| VBN from a PMOS feed and diode, VBP decoupled to VDD, VCM fixed | 190 MHz/V | 292 MHz/V |
| VBN driven by the amplifier, X1 capacitor to VDD, VCTRL route shielded by VDD | 12 MHz/V | 61 MHz/V |
| as above, no VBN capacitor, tails L=0.5, amplifier mirror W=1 L=2 in pairs | -6 MHz/V | 8 MHz/V |
| final, amplifier mirror W=2 L=0.5, injector sources from VBN | 72 MHz/V | 84 MHz/V |

Two effects set the figure. The tails and injector sources change their current with the common mode of the stage, and the replica loop corrects this through VBN by about 1 mV for 20 mV of ripple. A slow loop corrects it late, which showed as a lagging VBN in the first versions. The amplifier also shifts its offset with the supply, because its mirror follows VDD while its output VBN is referred to ground, so the mirror's output conductance sets the sign and size of the static term. The third version balanced the two and met 10 MHz/V.

## Status

The third version failed at ss. Its long, narrow PMOS mirror left the amplifier inputs without headroom, and the replica error reached 48 mV at VCTRL 0.85 V (tb_ring, ss). The L=0.5 mirror fixes ss but gives back the supply sensitivity, and moving the injector sources to VBN (see ring-injector-fold.md) changed the balance again. The final ring therefore misses the 10 MHz/V target. An amplifier whose output conductance does not see the supply, for example a cascoded mirror, is the next step, and you should rerun the supply deck at tt and ss after any change to the replica amplifier.
