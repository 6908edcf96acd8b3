# Ring loads and the pfet threshold

The symmetric loads of the ring are pfet_01v8 devices whose gate sits at VCTRL, so their overdrive is VDD minus VCTRL minus |VT|. The first draft used loads of W=2 L=0.3 and expected the ring to tune over the pump's range of 0.6 to 1.3 V.

## What failed

In the first transistor sweep (scratch deck `sweep.sp`, tt, band 0 and band 7, VCTRL 0.6 to 1.3 V) each tail carried 5 uA at VCTRL 0.9 V and the ring barely oscillated. A device check at tt, ss and ff showed why.

| pfet_01v8, W=1, VSG=VSD=1.0 V | L=0.15 | L=0.3 | L=0.5 |
| --- | --- | --- | --- |
| tt, 27 C | 21.7 uA | 2.5 uA | 0.9 uA |
| ss, 125 C | 28.9 uA | 6.7 uA | 3.3 uA |
| ff, -40 C | 18.7 uA | 0.8 uA | 0.16 uA |

The kit's pfet threshold rises steeply with length, to about 0.9 V at L=0.3. With VDD minus VCTRL between 0.4 and 1.2 V, the loads sit below threshold over most of the intended range.

## Second failure

The W=4 L=0.15 loads below tuned the ring, but a band chosen at one corner could not hold its frequency at the other extremes of temperature and supply. The ring bench gave a band_hold margin of -24% at tt, -27% at ss and -80% at ff, because the current of a pfet_01v8 at VSG = 0.8 V changes 8 times from -40 to 27 C.

## Fix

The loads are now sky130_fd_pr__pfet_01v8_lvt at L=0.35, W=1.8, and the replica loads are W=0.9. A device sweep (scratch deck, diode-connected W=1, L=0.35) shows why this holds.

| pfet_01v8_lvt, W=1, L=0.35, VSG=VSD | 0.8 V | 1.0 V | 1.2 V |
| --- | --- | --- | --- |
| tt, -40 / 27 / 125 C | 13.9 / 18.5 / 24.9 uA | 33.5 / 37.7 / 43.8 uA | 62.6 / 64.7 / 68.8 uA |
| ss, -40 / 27 / 125 C | 6.1 / 10.1 / 16.1 uA | 19.7 / 24.3 / 30.8 uA | 41.6 / 45.2 / 50.7 uA |
| ff, -40 / 27 / 125 C | 24.6 / 29.0 / 34.9 uA | 50.0 / 53.0 / 57.7 uA | 85.9 / 85.6 / 87.4 uA |

The current changes far less with temperature at the 0.9 to 1.2 V of gate drive that the loads see, and the zero-temperature point lies near 1.2 V. The tails and the injector sources keep their sizes, and VBN sits at 0.87 V at tt and VCTRL 0.85 V.

Because the ring depends on VDD minus VCTRL, a band held from 1.71 to 1.89 V needs a control range wider than the 0.18 V of supply spread plus the temperature drift. The ring bench therefore sweeps VCTRL from 0.6 to 1.1 V. At 1.71 V and 1.1 V the loads are near cut-off and the ring may stop, which the bench counts as covering every lower frequency. The targets of 300 and 400 MHz are chosen near the middle of the range, 0.85 V, at every corner.

Note that at this gate drive the hot corner is still slightly faster than the cold one at tt and ss, so the hold margin is smallest at 125 C and 1.89 V for the slow end of a band, and at -40 C and 1.71 V for its fast end.

## Result

The ring bench (`signoff sim signoff/alnyx.toml ring --corner tt|ss|ff`, schematic) gives these figures over VCTRL 0.6 to 1.1 V.

| corner | band for 300 MHz | band for 400 MHz | band_hold | input range | smallest overlap |
| --- | --- | --- | --- | --- | --- |
| tt | band 5 | band 3 | 10.2% | 0.62 to 4.53 GHz | 67% |
| ss | band 3 | band 2 | 5.8% | 0.70 to 3.35 GHz | 43% |
| ff | band 7 | band 7 | 3.9% | 0.83 to 6.47 GHz | 95% |

At ff even band 7 reaches 300 MHz only near VCTRL 1.0 V, close to where it stops at 1.1 V, and that sets the ff margin (125 C, 1.89 V). A bank with about 30% more capacitance in band 7 would centre it. The drawn ring, which runs at 0.6 to 0.8 of the schematic frequency, moves every target towards a faster band and away from this edge, while band 0 at ss still reaches 836 MHz at 0.6 V.
