# charge_pump: current re-sized for the low-threshold ring

## What failed

The pump was sized for the first ring, whose gain at its tt centre was about 1.2 GHz/V. The low-threshold ring has 600 to 850 MHz/V at the band centres, so at code 1 the pump slewed the ring at only 0.9 to 1.4 MHz/us at tt and ss, below the 1.5 to 3 MHz/us that the architecture sizes it for. In the CI run of commit 4a839db the model bench gave a tracking lock of 1.86, 3.18 and 2.34 us at tt, ss and ff.

## Sizing

The window opens for one ring period in every eight, so a packet moves VCTRL by I / (f_ring C) and the ring by K I / (f_ring C), where C is the 5.06 pF filter with the ring's 200 fF. One packet comes every 8 / f_ring, so the slew is

    slew = K I / (8 C)

which does not depend on the input frequency. The table gives it at code 1 for the currents that the model bench measured on the pump and the gains of its band curves at the calibrated centre.

| Corner | K at 1.2 / 1.6 GHz (MHz/V) | code 1, first pump (nA) | slew (MHz/us) | code 1, now (nA) | slew now (MHz/us) |
|---|---|---|---|---|---|
| tt | 631 / 761 | 78 | 1.17 / 1.41 | 117 | 1.76 / 2.12 |
| ss | 600 / 755 | 62 | 0.88 / 1.11 | 93 | 1.33 / 1.67 |
| ff | 847 / 798 | 100 | 2.01 / 1.89 | 150 | 3.02 / 2.84 |

The product K I spreads by 2.3 times from ss at 1.2 GHz to ff at 1.2 GHz, more than the factor of two of the window, so no single current puts every corner inside it. The up source and the sink mirror now take three of sixteen 1 um units of the reference device (XMPD) instead of two of sixteen, which raises every code by 1.5 times. That leaves ss at 1.2 GHz 11% below the window and ff at 1.2 GHz at its top. Twice the first current was also tried (four units of sixteen), which put ff at 3.8 to 4.0 MHz/us.

CF stays at 5.06 pF. The filter returns to VDD so that VCTRL follows supply ripple against the ring's 200 fF to ground, and the ring bench takes its supply sensitivity with 5 pF there, so a smaller CF would worsen the ring_supply row. With `signoff sim signoff/alnyx.toml tb_charge_pump --corner tt` the re-sized pump gives 112 and 114 nA up and down at code 1 with the window held open, packets of 58.0 and -59.8 uV on 5 pF at VCTRL 1.0 V (a mismatch of -3.1%, against -3.7% for the first pump), -6.7% at 1.3 V (against -6.5%) and -1.3% at 0.7 V. With twice the first current the mismatch at 1.0 V was -2.4%, because the switches' charge is then a smaller share of a packet. The pump draws 8.7 uW while pumping, well inside its 0.1 mW line of the power budget.

## What the loop does with it

The bang-bang loop does not slew most of the way to lock. The sampler's noise at the model (0.74 to 1.32 ps rms, the flop's aperture and three buffers' edge jitter) against the detector's slope of 1.9 to 2.9 ps for 1% of detune is 0.3 to 0.6% of detune, as large as the 0.3% start. The loop is then linear, with a time constant of sigma / (0.8 delta) divided cycles for a packet of delta, and its dither wanders with an rms of about sqrt(delta sigma / 1.6). A larger current shortens the approach and widens the wander in equal measure, so the tracking lock time, whose final band is taken over 1.5 us with 1 degree of margin, has a tail past 2 us at every current tried. This is recorded with its figures under the model's tracking lock. The figures of this pump are in the model bench runs listed there.
