# Detector: the blend stage slowed down at ss and -40 C

## What failed

At ss and -40 C the trim did not reach the detector's flip at either input end. With the centring code found at 125 C the blend crossed 15 to 195 ps after the decision on every locked plateau, and code 0 still left it 65 ps (1.6 GHz) and 24 ps (1.2 GHz) after the decision near the centre, so the sampler bench gave no drift figure (commit 8e1ac21).

## Cause

Node timing was read on held plateaus at ss and 1.6 GHz, at 125 and -40 C, at the free-running VCTRL of each temperature and at 2% either side (scratch runs of the reduced deck with the sampler bench's deck builder, schematic, decks in build/ and not kept in the project). The receiver's output crossing is the reference, so the receiver's own delay cancels. The table gives the times at the free-running point with code 128, and the blend stage's delay with codes 0 and 255.

| Time (ps) | 125 C | -40 C |
|---|---|---|
| receiver to clock stage crossing | 80.1 | 80.4 |
| receiver to stage 1 crossing | -75.1 | -37.8 |
| stage 1 to the mean of stages 1 and 2 | 159.3 | 162.2 |
| that mean to the blend stage's crossing, code 128 | 93.8 | 148.5 |
| stage 1 to the blend stage's crossing, code 0 | 110.7 | 226.4 |
| stage 2 to the blend stage's crossing, code 255 | 80.1 | 226.3 |
| clock to blend crossing, code 128 | 98.0 | 192.5 |

The clock stage did not move, and the ring's own phases moved by a few picoseconds. The blend stage's delay doubled. At each crossing both blend outputs rose to within 30 mV of VDD, so the stage carried almost no current just where it had to switch. The ring's common mode dips at every crossing, more at -40 C where the swing is 0.94 V instead of 0.69 V, and the pair's sources follow that dip. With the sources on the trim nodes directly, the drain capacitance of the 257 trim units (about 80 fF) had to discharge with them, and it took most of the tail current.

## Fix

Each pair's tail switch is now a cascode (XM1S and XM2S, gate at `vcas`), which holds the trim nodes at 0.16 to 0.39 V from ff at -40 C to tt at 125 C while the sources follow the ring. The bias is a long diode (W=0.42, L=4) fed from the unit mirror, so its gate drive exceeds the cascodes' by about the units' headroom at every corner. The clock stage has the same cascode (XKS), so the two stages keep the same tail. In divide-by-two the stage-2 cascode's gate is switched to VSS.

| Time (ps), after the fix | 125 C | -40 C |
|---|---|---|
| receiver to clock stage crossing | 78.3 | 68.0 |
| mean of stages 1 and 2 to the blend stage's crossing, code 128 | -11.2 | -37.1 |
| stage 1 to the blend stage's crossing, code 0 | 55.2 | 47.9 |
| stage 2 to the blend stage's crossing, code 255 | 51.1 | 43.8 |
| clock to blend crossing, code 128 | -4.8 | 20.5 |

What still moves between the two temperatures is the injection phase against the receiver (37 ps later at -40 C at the same detune, most of which is the cold Adler centre lying 1.8% lower at about 19 ps per %) and the master latch's aperture, which the sampler bench read at -6.6 ps at 125 C and between -30.7 and -28.1 ps at -40 C (1.6 GHz), and at -4.0 and -36.0 ps at 1.2 GHz. These partly cancel, and the drift figures below include them.

## Results

Sampler bench, `signoff sim -j 1 --out build/run/ss_FIN signoff/alnyx.toml sampler --corner ss --at fin=FIN`, schematic on the reduced deck, detector of commit 4f8dc9b and the bench of that commit.

| Figure | ss 1.6 GHz | ss 1.2 GHz |
|---|---|---|
| Adler centre, half width (%) | -0.04, 5.67 | +0.67, 9.64 |
| gain (ps per %) | 19.3 | 16.1 |
| aperture at 125 C (ps) | -6.56 | -3.95 |
| offset at code 128 (deg, limit 10) | -0.5 | +10.3 |
| centring code, centred offset (deg, limit 10) | 127, +0.37 | 142, +0.42 |
| trim step, largest read (deg, limit 5) | 0.94 | 1.45 |
| trim range (deg) | 175 | 175 |
| trim settling (ns, limit 200) | 12.5 | 13.3 |
| centred drift at -40 C (deg, limit 30) | 5.3 | 7.6 |
| CPU (s) | 518 | 670 |

The centring codes (127 and 142) now lie near the middle of the trim. At 1.6 GHz the -40 C aperture search did not find two adjacent codes that differ within its three rounds, so the 125 C aperture stood in, and with the cold aperture of about -29 ps the flip lies about 4 degrees on the other side of the cold centre. The -40 C Adler fits rest on three locked plateaus each.
