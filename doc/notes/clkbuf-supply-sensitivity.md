# clkbuf: delay under supply ripple

## Design

The phase buffer senses its ring stage with a standard-threshold NMOS pair (W=2 L=0.15) on a 120 uA tail. The pair's drains sit on small PMOS diodes from VDD, each with a 5 uA bleed to ground, and two mirrors turn the pair's currents into one CMOS node. The pull-up mirror (XP3, three branch currents) carries the edge that the rising PH edge follows. The pull-down goes through a second mirror (XP4 into XN3 and XN4, 4 branch currents). A predriver with a 4 um low-threshold NMOS and a 3 um PMOS drives a 7/20 um output driver for the 150 fF on OUT and the unchanged 1/2 um TAP driver. The mirror gains, the bleeds and the drivers were last changed for the buffer's delay, and the note on the buffer's delay at the slow corner gives their figures. The tail current comes from a 117 kohm poly resistor into a long NMOS diode.

The input pair is DC-coupled to the ring nodes and its drains are referred to VDD, as the ring nodes are. The ring nodes therefore see no coupling capacitor and no rail-to-rail Miller charge, and the 10 MHz ripple reaches the CMOS stages only through their own supply.

## How the figures are taken

The ring bench's ripple run (20 mV peak at 10 MHz on VDD, VCTRL on 5 pF to VDD, the band and VCTRL that give 400 MHz) now also pairs every rising differential crossing of stage 1 with the next rising crossing of PH0 through half of the rippling VDD. The delays are fitted with a sine and cosine at 10 MHz, a constant and a drift. The bench prints the constant as `buffer_delay_ps` and the fitted amplitude per volt of ripple as `buffer_supply_ps_per_v`. PH0 is taken at half of its own supply, because the next stage switches there. A fixed threshold would add about 50 ps/V at an output edge of 10 V/ns.

While the buffer was designed, the ripple run of the ring bench was rerun alone on scratch copies of its deck, with the bench's band and VCTRL and another buffer in place (about 40 to 60 s a run). Earlier candidates were compared on a static scratch deck, which drives two buffers with 0.8 V sines at 400 MHz, referred to their own supplies of VDD and VDD + 20 mV through 2 kohm and 10 fF, and loads them with 150 fF and 27 fF.

## Results

Ring bench, schematic (`signoff sim signoff/alnyx.toml ring --corner tt|ss|ff`). The rows marked before are the AC-coupled self-biased buffer at commit bd19006 with the bench's new measurement. The rows marked after carry the input-pair buffer and the replica band bank of the note on ring supply sensitivity, which left the buffer figures within 1 ps and 4 ps/V of the runs without it.

| corner | buffer | stage 1 to PH0 | delay slope | ring_supply | supply at PH0 | CPU |
| --- | --- | --- | --- | --- | --- | --- |
| tt | before | 398.6 ps | 751.7 ps/V | 26.2 MHz/V | 39.0 MHz/V | 237 s |
| ss | before | 570.4 ps | 771.0 ps/V | 4.21 MHz/V | 26.1 MHz/V | 188 s |
| ff | before | 206.5 ps | 563.6 ps/V | 18.2 MHz/V | 30.3 MHz/V | 248 s |
| tt | after | 367.7 ps | 74.0 ps/V | 3.90 MHz/V | 5.10 MHz/V | 181 s |
| ss | after | 495.2 ps | 84.4 ps/V | 2.84 MHz/V | 1.69 MHz/V | 159 s |
| ff | after | 285.8 ps | 28.8 ps/V | 3.94 MHz/V | 5.23 MHz/V | 279 s |

The CPU seconds depend on the machine's load. The same ff run without the replica bank, which does the same simulations, took 206 s while fewer other runs shared the machine, so the three corners took 492 to 619 s together.

The other rows of the ring bench hold.

| row | tt before / after | ss before / after | ff before / after |
| --- | --- | --- | --- |
| input_range_low | 0.444 / 0.439 GHz | 0.444 / 0.304 GHz | 0.741 / 0.778 GHz |
| input_range_high | 4.54 / 4.44 GHz | 3.36 / 3.29 GHz | 6.47 / 6.31 GHz |
| band_overlap | 55.4 / 35.1% | 24.8 / 26.1% | 89.1 / 84.0% |
| band_hold | 10.15 / 16.59% | 5.84 / 7.59% | 3.86 / 5.27% |

The power bench at tt (`signoff sim signoff/alnyx.toml power --corner tt`) gives 9.04 mW against 10 (5.61 mW before), with the eight phase buffers on this cell and the receiver's replica on its own cell (see the note on the input-pair buffer's failures). In `tb_clkbuf` at tt the buffer takes 420.6 ps to OUT and 411.6 ps to TAP from a 0.85 V sine at 400 MHz, with 41.0% duty, 3.18 fF of input capacitance and 0.85 mW, against 375.8 ps, 51.0%, 3.88 fF and 0.35 mW before.

## Attempts

Each attempt below is a scratch run of the schematic at tt unless a corner is named. The static figures come from the static scratch deck and the ripple figures from the ripple run of the ring bench's deck.

| buffer | delay | delay slope | power | outcome |
| --- | --- | --- | --- | --- |
| NMOS pair, low-threshold PMOS diodes and 2x mirrors at L=0.35, 3/6 um driver | 647 ps (ss 821, ff 505) | -360 ps/V static (ss -468, ff -259) | 0.47 mW | too slow |
| the same with pfet_01v8 diodes at L=0.15 and 80 uA | 510 ps | -54 ps/V static | 0.61 mW | too slow |
| PMOS gates on the ring nodes into an NMOS mirror, no tail | 575 to 730 ps | -82 to -105 ps/V static at every corner | 0.34 mW | too slow |
| NMOS pair with poly loads into the PMOS-gate stage above | 360 to 455 ps | -240 to -460 ps/V static | 0.5 to 0.6 mW | too sensitive |
| NMOS pair with bleeding diodes and 3x mirrors, 80 uA, 6/12 um driver | 333 ps (ss 428, ff 274) | 110 ps/V (ss 162.5, ff 36.1) on the ring bench | 1.0 mW | misses at ss |
| the same at 120 uA | 347 ps (ss 444, ff 303) | 13.2 ps/V (ss 11.4, ff 74.4) ripple | 1.02 mW | power row missed at 10.95 mW |
| 120 uA, standard-threshold pair, one-current pull-down branch (adopted) | 368 ps (ss 495) | 74.8 ps/V (ss 84.8) on the ring bench | 0.85 mW | meets buffer_supply |

The PMOS-gate stage was slow because at the ring's crossing the PMOS sees only VDD less the ring's common mode, about 0.4 V, which is subthreshold. In the stage with poly loads each CMOS stage moved by about -1 ps/V for every picosecond of its own delay, so a chain of three such stages could not stay under 150 ps/V. Diodes without bleed recover in subthreshold when their current stops, which held back the opposite edge. The AC-coupled inverters behind an input pair were not tried again, because the input-pair buffer in the note on ring supply sensitivity, which kept that back end, read 24.6 MHz/V at PH0 against 6.5 MHz/V at stage 1, which is about 700 ps/V of buffer delay.

The delay slope is a balance of terms of both signs, and it moves with every size. On the ss ripple deck the 120 uA version read -10 ps/V in phase with the ripple. A standard-threshold pair alone moved it to -129 ps/V, 2 um diodes alone to -186 ps/V, and the one-current pull-down branch alone to +68 ps/V. You should therefore rerun the ripple run at every corner after any change of size.

## Open points

The delay is 270.3 ps at tt and 363.4 ps at ss (ring bench, schematic, the sizes of the note on the buffer's delay at the slow corner), against 250 ps at ss. Every version that held the delay slope under 150 ps/V took at least 270 ps at tt, because the slope of any CMOS edge at ss is about -0.9 ps/V for each picosecond of its delay, and only the slow race in the mirrors gives a term of the other sign.

The buffer draws 0.81 mW in `tb_clkbuf` at tt, against 0.35 mW for the first buffer, so the eight buffers take about 6.5 mW against the 3.0 mW of the power budget.
