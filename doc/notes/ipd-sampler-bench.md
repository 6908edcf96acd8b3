# Sampler bench for the injection phase detector

The sampler bench (`benches/sampler.py`, row set `sampler` in signoff/alnyx.toml) measures the detector on the reduced deck (receiver, ring, phase buffers and detector, with the pump and divider replaced by their pin loads) at one corner and one input end a run. You run it at one corner with `signoff sim signoff/alnyx.toml sampler --corner tt`, and the grid of three corners by -40, 27 and 125 C with `make sampler-grid`.

## Method

1. A band search and a free-running staircase give the band and the VCTRL at which the ring runs at a quarter of the input.
2. Two surveys walk out from there in held plateaus (at 1.6 GHz 1.2, 2.6, 4.0, 5.4 and 6.8% below and 1.2, 2.6 and 4.0% above, scaled by 1.6 GHz over the input), at mid code, until a plateau slips. A plateau holds lock when it does not slip and its injection phase moves 8 input degrees or less over its hold, read as the spread of the hold latch's close after the decision. On each side, every plateau beyond the first that fails is left out too, because the ring can lock again beyond a slip on a phase that still walks. Adler's curve, detune = centre + half width x sin(phase - phase0), is fitted to the injection phase of the plateaus that hold, and its centre is the lock centre. The surveys' edge brackets are printed beside it.
3. On every plateau the bench reads, at each ring cycle's kept decision (the clock stage's first falling crossing after stage 1's rising crossing), the time from that decision to the blend stage's rising crossing, the time from stage 1's crossing to the blend stage's, the master's output, the hold latch's close after the decision, the enable's placement inside the hold and SAMPLE.
4. At the centre, codes 0, 64, 127, 128, 191, 192 and 255 are held in turn. A ramp then steps the trim one code a ring cycle across 33 codes around the code whose interpolated blend timing lies at -22 ps, and the code where its decisions change places a run of five held codes two apart around it (moved once by 10 codes if every one reads alike). The aperture is the mean blend timing of the two neighbouring held codes whose SAMPLE differs, and the nearer of the two is the centring code. The ramp alone is not used for the aperture, because each of its decisions follows a trim that is still settling from the last step. At ss and 1.6 GHz its decisions changed 13 ps of blend timing away from the held codes' change, and its per-cycle timing jumped by up to 12 ps between neighbouring codes.
5. The flip at mid code is where the survey's blend timing less the aperture crosses zero, and its offset from the centre is read on the Adler curve. The gain is the blend timing's slope at the centre, and the centred offset is the centring code's residual divided by the gain, read on the same curve.
6. The trim step is the largest change of the stage-1-to-blend time a code over the held codes: the adjacent pairs 127 and 128 and 191 and 192, and the codes held two apart around the centring code, whose mean step over two codes is the least that their larger step can be. The range is that time from code 0 to code 255. Both are in input degrees. The ramp does not give steps, because a code step leaves a switching glitch in that cycle's timing (up to 27 ps at ff and 1.6 GHz, where the next cycle came back by 24 ps).
7. The detector alone, on sine drives at the corner's VBN, steps its code from 127 to 128, 128 to 0 and 0 to 255, 80 ns apart, and the settling time is the longest time until the stage-2 tail current, averaged over each ring period, stays within half a unit.
8. At the other temperatures a free-running staircase finds the VCTRL that runs the ring at a quarter of the input there, starting from a VCTRL temperature slope (0.75 mV/K at tt, 1.1 at ss and 0.55 at ff, read from earlier runs, where ff gave 0.42 at 1.6 GHz in band 6 and 0.67 at 1.2 GHz in band 7). One run holds four plateaus with the centring code, placed from the corner's Adler fit on that temperature's detune, and then ramps the code around the centring code at the centre. When fewer than three plateaus hold lock, a narrower set replaces the first. Five codes two apart are then held around the ramp's change at that temperature's Adler centre, which gives the aperture there. The offset of the flip from that temperature's Adler centre is the drift figure. Placing the plateaus on the corner's free-running curve moved by the slope, without the staircase, was tried at ss and 1.6 GHz and failed, because the ring's gain at -40 C is about a third higher than at 125 C, so the outer plateaus fell beyond the lock edges.

## Results

The figures below come from `signoff sim -j 1 --out build/run/CORNER_FIN signoff/alnyx.toml sampler --corner CORNER --at fin=FIN`, one input end a run, on the schematic of the reduced deck with the detector of commit 4f8dc9b (cascoded tails). The 1.6 GHz runs used the bench of commit 70aa7a0 (tt), 2475dce (ss) and 34d96d9 (ff), and the 1.2 GHz runs at tt and ss that of commit 37633af, which differ only in how the held codes at a drift temperature are searched and in giving no drift figure without them. The ff 1.2 GHz run used commit 34d96d9.

| Figure | tt 1.6 GHz | tt 1.2 GHz | ss 1.6 GHz | ss 1.2 GHz | ff 1.6 GHz | ff 1.2 GHz |
|---|---|---|---|---|---|---|
| Adler centre, half width (%) | -0.55, 4.91 | -0.19, 6.48 | -0.04, 5.67 | +0.67, 9.64 | +0.03, 3.45 | -0.12, 6.41 |
| gain (ps per %) | 20.7 | 20.9 | 19.3 | 16.1 | 29.3 | 21.8 |
| aperture (ps) | -32.2 | -39.5 | -18.7 | -7.6 | -33.3 | -40.6 |
| offset at code 128 (deg, limit 10) | +3.3 | +18.2 | -6.9 | +9.3 | +7.9 | +33.8 |
| centring code, centred offset (deg, limit 10) | 133, -0.90 | 143, +1.91 | 119, -0.67 | 140, +0.94 | 134, +1.37 | 150, -2.84 |
| trim step, largest held (deg, limit 5) | 1.42 | 1.41 | 1.16 | 1.07 | 1.66 | 1.60 |
| trim range (deg) | 176 | 176 | 175 | 175 | 178 | 178 |
| trim settling (ns, limit 200) | 5.0 | 6.7 | 12.5 | 13.3 | 2.5 | 3.3 |
| drift at -40 C (deg) | 6.9 | 12.0 | 3.0 | 8.4 | | |
| drift at 125 C (deg) | 2.5 | 1.7 | | | 29.5 | 3.8 |
| centred drift (deg, limit 30) | 6.9 | 12.0 | 3.0 | 8.4 | 29.5 | 3.8 |
| CPU (s) | 725 | 818 | 441 | 498 | 761 | 814 |

At tt and 1.6 GHz the walking -6.8% plateau beyond the slipped -5.4% one is now left out of the fit, and the centre moved from -3.17% to -0.55%. At ff, 1.6 GHz and 125 C the held codes read low from code 139 to 167 at that temperature's Adler centre (-1.14%), close to the low edge of its narrow lock range, so the printed 29.5 degrees uses the -40 C aperture of -33.3 ps. The ramp of the earlier ff run put the hot aperture at +3.2 ps, and with it the flip lay 43.4 degrees from the hot centre, so ff at 1.6 GHz misses (note on the detector's aperture drift). The bench now gives no drift figure in that case. Earlier runs at tt and ss at 1.2 GHz, whose held codes at -40 C did not bracket the change, gave 13.5 and 18.6 degrees with the corner's aperture, and the reruns that look across every held set and count an alternating code as high gave 12.0 and 8.4.

The untrimmed offset meets 10 degrees at 1.6 GHz and misses at 1.2 GHz, because the blend at mid code crosses later in input degrees at the lower input frequency, as the note on the detector's untrimmed offset describes. The trim covers it, and every centring code lies between 119 and 150, well inside the 0 to 255 range. At ff and 1.2 GHz the held codes around the centring code show that the trim is steep there: codes 146 to 154, two apart, moved the blend by 13.3, 13.9, 22.5 and 24.2 ps, up to 12.1 ps a code (5.2 input degrees), because the blend pairs are fully switched by the ring's swing and hand over from stage 1 to stage 2 over a few codes. The bench's trim step figure reads only the held adjacent pairs (127 and 128, 191 and 192) and does not see it.

## Results in the top level

The figures below come from `signoff sim -j 1 signoff/alnyx.toml sampler --corner CORNER --at fin=FIN`, one input end a run, six runs side by side, on commit 3991c3d, the top level with the detector of commit 4f8dc9b, the reduced decks that carry the detector and its dummy pairs, the input-pair phase buffer and the trim step read over the codes held around the centring code (schematic).

| Figure | tt 1.6 GHz | tt 1.2 GHz | ss 1.6 GHz | ss 1.2 GHz | ff 1.6 GHz | ff 1.2 GHz |
|---|---|---|---|---|---|---|
| Adler centre, half width (%) | -1.22, 6.01 | +0.29, 7.73 | -0.75, 5.23 | -1.32, 7.95 | +0.03, 3.17 | -0.07, 6.07 |
| gain (ps per %) | 16.8 | 18.3 | 20.2 | 16.1 | 32.5 | 22.7 |
| offset at code 128 (deg, limit 10) | 18.6 | 15.1 | 5.2 | 22.3 | 15.4 | none |
| centring code, centred offset (deg, limit 10) | 148, 1.20 | 143, 1.62 | 119, 0.69 | 151, 1.30 | 140, 1.28 | 149, 3.04 |
| trim step, largest held (deg, limit 5) | 1.73 | 1.73 | 1.38 | 1.51 | 2.18 | 5.52 |
| trim range (deg) | 176 | 178 | 174 | 173 | 179 | 179 |
| trim settling (ns, limit 200) | 5.0 | 6.7 | 10.0 | 10.0 | 2.5 | 3.3 |
| drift at -40 C (deg) | 0.3 | 29.3 | 0.8 | 0.7 | | |
| drift at 125 C (deg) | 20.0 | 5.2 | | | none | 2.6 |
| centred drift (deg, limit 30) | 20.0 | 29.3 | 0.8 | 1.3 | none | 3.0 |
| CPU (s) | 838 | 902 | 381 | 521 | 738 | 800 |

The centred offset and the trim settling are met at every corner and input end. At ff and 1.2 GHz the untrimmed flip lies outside the surveyed plateaus (the blend crosses before the decision on every one at mid code), and the codes held around the centring code stepped 6.9, 7.4, 12.1 and 12.8 ps a code, so the trim step misses there. At ff, 1.6 GHz and 125 C the held codes did not bracket the change in three sets, so there is no drift figure. The tt drift at 1.2 GHz (29.3 degrees at -40 C) keeps only 0.7 degrees of margin, and the untrimmed offset misses at five of the six points, larger than on the detector's own branch, whose reduced decks carried a dummy copy of the detector's pairs on every stage instead of the top level's own detector and dummies. The cause of the difference has not been isolated.

## CPU

The bench took 441 to 818 s an input end (table above), against its line of 1,500 core-seconds for every corner and both input ends together. The CPU seconds of each run vary by up to a third with the machine's load (the band search took 30 to 60 s for the same deck). At tt and 1.6 GHz the time went to the band search (43 s), the free-running staircase (41 s), the two surveys (94 s), the held sweep (51 s), the code ramp (51 s), the held codes (36 s), the settling deck (16 s) and, at each drift temperature, a free-running staircase (37 to 47 s), the drift run with its ramp (83 to 104 s) and one or two sets of held codes (35 to 44 s each). The search rounds of the earlier bench (two to three rounds of six codes at the corner and at each drift temperature, 40 to 50 s each) are gone, but the bench is still about three times over its line. Reaching it needs fewer simulated plateaus rather than faster ones: the band search and the free-running staircases alone take about 90 s an input end, and the drift runs about 150 s a temperature.

## Results before the cascoded tails

All figures in this section are from the schematic on the reduced deck, with the detector cell of commit 51e3b42 and the phase buffers of that commit, before the hold latch, and from the bench of that time, which searched codes for the aperture. The runs with the hold latch are in the note on the detector's enable window, and those with the cascoded tails in the note on the detector's cold timing. The ff columns come from the bench of commit 3d26958 with its drift runs still placed by the VCTRL slope.

| Figure | tt 1.6 GHz | tt 1.2 GHz | ss 1.6 GHz | ss 1.2 GHz | ff 1.6 GHz | ff 1.2 GHz |
|---|---|---|---|---|---|---|
| Adler centre, half width (%) | -0.34, 5.15 | -0.19, 6.68 | +0.04, 5.86 | -0.46, 7.38 | +0.04, 3.57 | -0.75, 6.53 |
| surveys' edge brackets (%) | -6.8 to -5.4, +2.6 to +4.0 | -7.2 to -5.3, +3.5 to +5.3 | -6.8 to -5.4, +2.6 to +4.0 | -7.2 to -5.3, +3.5 to +5.3 |-4.0 to -2.6, +2.6 to +4.0 | -9.1 to -7.2, +3.5 to +5.3 |
| gain (ps per %) | 20.7 | 22.2 | none | 21.1 | 28.8 | 22.6 |
| aperture (ps) | -22.1 | -22.0 | none | -21.4 |-21.5 | -23.5 |
| offset at code 128 (deg, limit 10) | -35.9 | -13.2 | none | -23.5 |-20.1 | +12.4 |
| centring code, centred offset (deg, limit 10) | 43, +0.23 | 96, -1.46 | none | 73, +0.23 | 83, +0.48 | 159, +2.68 |
| trim step, largest read (deg, limit 5) | 1.58 | 3.27 | none | 1.38 | 2.77 | 5.99 |
| trim range (deg) | 165 | 166 | none | 164 | 171 | 170 |
| trim settling (ns, limit 200) | 7.5 | 6.7 | none | 33.3 | 2.5 | 3.3 |
| centred drift (deg, limit 30) | none | 16.1 | none | none | none | none |
| enable after the kept decision (deg) | 201 to 332 | 134 to 227 | 313 to 431 | 223 to 315 | 144 to 244 | 4 to 124 |
| CPU (s) | stopped in the drift runs | 911 | stopped after the trim sweep | 682 | 596 | 786 |

At tt and 1.6 GHz the run stopped in its -40 C aperture search, which then looked only between the codes already read (since fixed). At ss and 1.6 GHz the enable read the next decision on four of the six plateaus and at every code of the sweep (note on the detector's enable window). At ss and 1.2 GHz the -40 C plateaus fell on the high side of the lock range, where the slower cold buffer put the enable 351 to 425 degrees after the kept decision. At ff the 125 C plateaus, placed by a VCTRL slope of 0.9 mV/K, did not lock, so the drift runs now find the free-running VCTRL at their temperature first. At ff and 1.2 GHz the enable came as early as 4 degrees after the kept decision at the low edge, so that input end has no margin on the other side either.

A second run at tt with the bench of commit 37bdb9b, which finds the free-running VCTRL at each drift temperature and reads the aperture there, put the flip with the centring code 5.7 and 6.6 degrees from the -40 C Adler centre (1.6 and 1.2 GHz, apertures -23.0 and -24.9 ps) and found no flip inside the locked plateaus at 125 C at either input end, so it gave no drift figure. It took 827 and 969 s of CPU.

## Caveats

The lock range is not the symmetric range of Adler's equation. At tt and 1.6 GHz the fit's edges lie outside the surveys' brackets on the high side, and the middle of the brackets lies about 1.1% of detune below the Adler centre. The bench prints the centred offset against that middle as well. The trim step is read at the ends, at the middle and around the centring code only, and the stage-1-to-blend time carries the ring's small phase movements after each code step, so single steps of up to 7.6 ps (at tt and 1.2 GHz, codes 95 to 96) include some of that movement.
