# clkbuf: delay at the slow corner

## Design

The phase buffer keeps the input pair, the bleeding diode loads and the two mirrors of the note on the buffer's supply sensitivity. Its rising PH edge follows the rising edge of the CMOS node o, which XP3 (three branch currents, one mirror from the pair) pulls up while XN4 (two mirrors from the pair) lets go. The two mirror gains set a race, and the race sets both the delay and its supply slope. With XN4 at 4.5 branch currents against 3 the rising edge waited for XN4's gate to decay, and the buffer took 495 ps at ss. XN4 now carries 4 branch currents, so the rising edge waits less, and the pull-down still wins by a third, which lets o fall without a wait of its own.

The predriver is skewed towards the rising PH edge. Its NMOS is a 4 um low-threshold device against a 3 um PMOS, so drive falls early in the slow rise of o. The low threshold also gives the NMOS more overdrive, so its delay is shorter and moves less with the supply. The output driver is 7/20 um instead of 6/12 um. The bleeds are halved to about 5 uA, because the mirrors copy them into o and c for half of every cycle, and the power saved pays for the stronger driver.

| device | before | now | reason |
| --- | --- | --- | --- |
| XN4 | W=2.25 (4.5 branch currents) | W=2 (4) | a shorter wait for the rising edge |
| XM1N | nfet_01v8, W=2 | nfet_01v8_lvt, W=4 | an early, fast fall of drive |
| XM1P | W=4 | W=3 | a low trip point |
| XMON, XMOP | W=6, 12 | W=7, 20 | a faster rising edge into 150 fF |
| XBA, XBB | W=1 L=1 (10 uA) | W=0.5 L=1 (5 uA) | less current copied by the mirrors |

## How the figures are taken

The ring bench's ripple run gives the buffer's delay and supply slope, as described in the note on the buffer's supply sensitivity. While the buffer was designed, the ripple run was rerun alone on a scratch copy of the bench's deck, with the band and VCTRL that the bench picks at the corner (band 1 at 0.8699 V at ss, band 3 at 0.8271 V at tt, band 6 at 0.8613 V at ff) and the same 240 ns run and fits. That deck reproduces the bench's ss figures for the former buffer exactly (495.2 ps, 84.4 ps/V). Each run took 35 to 90 s of CPU. Runs of 100 ns without the slope fit were used for quick comparisons of delay. The same deck also saved the buffer's internal nodes, and the crossing of each node was fitted against the ripple in the same way, which splits the slope by stage.

## Results

Ring bench, schematic (`signoff sim -j 1 signoff/alnyx.toml ring --corner ss|tt|ff`), and power bench at tt (`signoff sim -j 1 signoff/alnyx.toml power --corner tt`).

| corner | delay | delay slope | ring_supply | supply at PH0 | CPU |
| --- | --- | --- | --- | --- | --- |
| tt | 270.3 ps (367.7 before) | 78.0 ps/V (74.0) | 2.38 MHz/V (3.90) | 3.51 MHz/V | 178 s |
| ss | 363.4 ps (495.2) | 97.3 ps/V (84.4) | 3.57 MHz/V (2.84) | 2.70 MHz/V | 133 s |
| ff | 202.2 ps (285.8) | 56.1 ps/V (28.8) | 3.80 MHz/V (3.94) | 5.33 MHz/V | 212 s |

The power bench gives 8.75 mW at tt (9.04 mW before), and took 144 s of CPU. The other ring rows move by less than 0.3% (input_range_low 0.439, 0.304 and 0.778 GHz, input_range_high 4.44, 3.29 and 6.31 GHz, band_overlap 35.2, 26.1 and 83.8%, band_hold 16.6, 7.65 and 5.32% at tt, ss and ff).

In `tb_clkbuf` at tt (`signoff sim -j 1 signoff/alnyx.toml tb_clkbuf --corner tt`) the buffer takes 300.3 ps to OUT and 319.9 ps to TAP from a 0.85 V sine at 400 MHz, with 49.9% duty (41.0% before), 3.20 fF of input capacitance and 0.81 mW (0.85 mW before). The least-swing case, which did not toggle the former buffer at tt, now toggles with 648 ps of delay and 36% duty, and it stays a listed miss. The replica's figures are unchanged, so the replica now runs 65.6 ps behind TAP.

Scratch ripple runs at the temperatures that the sign-off corners do not reach, with the bench's ss and ff band and VCTRL, gave 413.9 ps and 46.1 ps/V at ss and -40 C (the ring at 197 MHz, where the former buffer gave 569.8 ps and 154.7 ps/V) and 231.4 ps and 42.6 ps/V at ff and 125 C (the ring at 447 MHz). The buffer toggled in both.

The delay limit of 250 ps at ss is not met. The buffer's supply slope, ring_supply and the other ring rows hold at every corner.

## Where the delay goes

At ss the former buffer's rising PH edge took 233 ps from stage 1's crossing to the rising crossing of o, 131 ps through the predriver and 136 ps through the driver. The pull-up through XP3 starts within about 30 ps of the crossing, but o cannot rise until XN4's gate (node c) has decayed from 1.25 V, and that needs the pair's other side to switch off and two diodes to leave their current. The falling PH edge, whose pull-down arrives through two mirrors that are both switching on, took 52 ps to o and 258 ps to PH0.

Any edge that does not wait in this race moves with the supply at about 0.9 ps/V for every picosecond of its delay at ss. The fitted crossings of the inverter chain gave -0.8 to -1.0 ps/V for each picosecond of each stage, and the front end gave -124 ps/V at 90 ps. Of the front end's term, about 68 ps/V comes from the tail current, which the 117 kohm reference draws from VDD (a scratch run with the reference resistor on a separate quiet source, as a diagnostic only, gave 198 ps/V against 266 ps/V). The race adds a term of the other sign, because o then rises slowly from ground towards a trip point that follows VDD. The former buffer's 84 ps/V at 495 ps was such a balance. Every buffer with a standard-threshold predriver lies near a line on which the delay and the slope at ss add up to about 520 to 600. The low-threshold predriver lowered that sum to about 460, but a buffer under 250 ps at ss would still move by about 220 ps/V.

## Attempts

Each attempt is a scratch ripple run at ss on the bench's deck unless the ring bench is named. Delays are to the rising PH edge, with the falling edge beside it where it was read. Unless a row names them, the predriver is 2/4 um, the driver 6/16 um and the bleeds 10 uA.

| buffer | delay at ss (falling edge) | slope at ss | outcome |
| --- | --- | --- | --- |
| former buffer, XN4 at 4.5 branch currents, 2/4 um predriver, 6/12 um driver (ring bench, commit 0e86cbc) | 495.2 ps (258 ps) | 84.4 ps/V | too slow |
| XP3 at 4.5 and XN4 at 3 branch currents, 6/16 um driver | 294.0 ps (448 ps) | 295.1 ps/V | slope missed |
| the same with a 3/6 um predriver and 8/16 um driver | 289.4 ps (425 ps) | 285.3 ps/V | slope missed |
| XP3 at 4, XN4 at 3.5 branch currents | 344.5 ps (380 ps) | 226.3 ps/V | slope missed |
| XP3 at 3.5, XN4 at 4 | 405.7 ps (325 ps) | 158.1 ps/V | slope missed |
| XP3 at 3.25, XN4 at 4 | 425.3 ps (313 ps) | 137.0 ps/V | little slope margin |
| XP3 at 3.25, XN4 at 4, 2.5/5 um predriver, 7/20 um driver | 417.8 ps (308 ps) | 125.9 ps/V | little slope margin |
| XP3 at 3.25, XN4 at 4, 3/6 um predriver, 8/24 um driver | 416.3 ps (306 ps) | 119.3 ps/V | little slope margin |
| XP3 at 3, XN4 at 4, 6/12 um driver | 457.3 ps (285 ps) | 120.0 ps/V | slower than 6/16 |
| XP3 at 3, XN4 at 4, 2.5/5 um predriver, 7/20 um driver (ring bench, commit 03629fe) | 441.6 ps (296 ps) | 96.0 ps/V (79.6 at tt, 41.9 at ff) | loop power 9.14 mW at tt, over 9.04 |
| XP3 at 3, XN4 at 4, 2/4 um predriver, 6/16 um driver (ring bench, commit 460235d) | 448.4 ps (301 ps) | 108.5 ps/V (90.2 at tt, 47.6 at ff) | loop power 9.01 mW at tt |
| mirrors swapped so that o falls through the two switching-on mirrors, three inverters (1/3, 3/3 and 6/16 um) | 237.3 ps (580 ps) | not fitted | |
| the same with 1/4, 5/3 and 6/24 um inverters | 209.4 ps (658 ps) | 367.3 ps/V (265.3 at tt, 217.9 at ff) | slope missed |
| the same with 2 um diodes and 1:1 and 3:1 mirrors | 253.7 ps (604 ps) | 265.6 ps/V | slope missed |
| the same with XN3 and XN4 at 1/4.5 or 1.5/4.5 um, or a 2/2 um first inverter | 259 to 313 ps | 291 to 319 ps/V | slope missed |
| the same with a peaking reference (14.6 kohm between the reference diode's gate and drain, tail W=30) | 254.4 ps (597 ps) | 221.9 ps/V | ring_supply 13.6 MHz/V |
| three inverters with an NMOS on node c gated by o, to speed XN4's release | no output at W=0.42 L=0.15, 414.5 ps at L=0.5 | not fitted | latches |
| XP3 at 3, XN4 at 4, peaking reference as above (tail W=30, 20 uA bleeds) | 452.4 ps (294 ps) | 119.1 ps/V | ring_supply 8.5 MHz/V, no gain |
| XP3 at 3.5, XN4 at 4, the same reference | 406.3 ps (323 ps) | 139.7 ps/V | ring_supply 8.6 MHz/V |
| XP3 at 3, XN4 at 4, predriver NMOS nfet_01v8_lvt W=2, PMOS W=4 | 420.3 ps (301 ps) | 92.9 ps/V | |
| the same with a 3/4 um predriver | 395.6 ps (312 ps) | 90.6 ps/V | |
| the same with a 4/4 um predriver | 385.3 ps (323 ps) | 91.3 ps/V | |
| the same with a 6/3 um predriver | 371.1 ps (375 ps) | 100.5 ps/V | |
| the same with a 4/3 um predriver (ring bench, commit 5e06e0a) | 375.7 ps (351 ps) | 92.6 ps/V (77.5 at tt, 58.3 at ff) | loop power 9.05 mW at tt |
| the same with XP3 at 3.25 branch currents | 355.0 ps (364 ps) | 116.2 ps/V | less slope margin |
| the same with a 4/4 um predriver and XP3 at 3.25 | 363.8 ps (336 ps) | 114.3 ps/V | less slope margin |
| 4/3 um low-threshold predriver, XN3 and XN4 as nfet_01v8_lvt | 385.4 ps (335 ps) | 89.0 ps/V | slower |
| low-threshold predriver at 4/2 um | 366.3 ps (408 ps) | 93.7 ps/V | falling edge later |
| 4/3 um low-threshold predriver, 7/20 um driver | 372.5 ps (362 ps) | 81.4 ps/V | more power |
| 4/3 um low-threshold predriver, 5 uA bleeds | 368.7 ps (355 ps) | 109.2 ps/V | less power |
| 5 uA bleeds and a 7/20 um driver (ring bench, adopted) | 363.4 ps (365 ps) | 97.3 ps/V (78.0 at tt, 56.1 at ff) | loop power 8.75 mW at tt |
| the same with XP3 at 2.75 branch currents | 386.7 ps (354 ps) | 76.7 ps/V | slower |
| three inverters with XN4 at 7 branch currents or 20 uA bleeds | 130.5 or 183.0 ps (870 or 702 ps) | not fitted | falling edge too late |

The swapped buffer falls through two mirrors that both switch on, so its first stage takes only 35 ps, and its three-inverter chain takes about 170 ps. Its falling PH edge then waits in the race and comes 600 to 660 ps after the falling crossing, which gives a duty cycle near 68%. Moving the race either way (XN4 at 7 branch currents, 20 uA bleeds, or XP3 at 4 branch currents, which gave 250.4 ps and 572 ps) traded one edge for the other, and the two delays added up to 820 to 1000 ps at ss in every version. The NMOS from c to VSS gated by o forms a latch with XN4 and XP3, which the ring's input overcomes only when the device is long and weak.

## Open points

Meeting 250 ps at ss needs a buffer whose delay does not fall with the supply, or a term of the other sign that costs no delay. The tail current could come from a bias that does not follow VDD, which is worth about 70 ps/V on the three-inverter buffer. The peaking reference tried here removed only part of that term, and it changed the input pairs' load on the ring enough to raise ring_supply to 8.5 to 13.6 MHz/V. A reference with a start-up circuit was not tried. The low-threshold NMOS helped where it switches the rising edge, but every PMOS in the rising path has no fast low-threshold device at L=0.15. The three-inverter buffer shows that the delay alone can be reached within the power row, at 209 ps at ss.

The falling PH edge now takes 365 ps at ss, against 258 ps before, which brings the duty cycle closer to half. TAP now comes 92 ps earlier at tt in `tb_clkbuf` (411.6 ps before), so the edges that the stage-delay detector and the presence samplers read have moved again, and the model, sampler and loop benches were not rerun with this buffer.
