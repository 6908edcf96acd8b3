# Detector: the enable tap and the phase buffers' delay

## What failed

At tt and 1.6 GHz the enable from tap1 rose 231 to 346 input degrees after the kept decision across the lock range (sampler bench, schematic), while the slave holds that decision only until just after the next clock edge, 360 degrees later. At +3.2% of detune, near the high lock edge, the strongarm read the next decision, whose blend lies far from zero, and SAMPLE read low where the timing asked for high. At 1.2 GHz the same tap rose 134 to 227 degrees after the decision, well inside the window. At ss and 1.6 GHz it rose 313 to 431 degrees after the decision, so on four of the six locked plateaus it read the next decision, SAMPLE read low on every plateau and at every code of the sweep at the centre, and the bench gave no figure there. At ss and 1.2 GHz it rose 223 to 315 degrees after the decision and every plateau read the kept decision.

## Cause

The enable reaches the strongarm through a phase buffer, whose delay at 400 MHz is about 320 ps at tt, 520 ps at ss and 150 ps at ff with today's buffers. The window that every plateau of the lock range leaves for the enable is about 180 input degrees wide at each input end, and the buffer's delay alone moves the enable by about 215 input degrees at 1.6 GHz from ff to ss, so no single tap fits every corner with these buffers. With the buffer delays that the architecture asks for (under 250 ps at ss), tap1 lands near the middle of the window at every corner and both input ends.

## Fix

The strongarm no longer reads the slave. A hold latch (a third CML latch, equal to the slave) follows it and is clocked from the ring through one CML stage, with no phase buffer in its clock, so it closes at a fixed ring phase after the kept decision and holds that decision for two input periods. The strongarm reads the hold latch on tap2, which rises well inside that hold at every corner run so far. The sampler bench prints, for every plateau, how many input degrees the hold latch closes after the kept decision, and how far the enable lies after the close and before the opening, and a plateau counts as reading the kept decision only when every close falls before the next decision and every enable inside the hold.

## Hold latch

The hold clock stage is built as the receiver's clock stage (20 kohm loads, a 12 kohm common resistor for the same common-mode drop, 30 uA from VBN), with its input split into two equal pairs on stage 2 and stage 3 at 15 uA each. Its output crosses midway between the two stages, 90 input degrees after stage 2. Stages 2 and 3 each carry one hold clock pair, so stages 1 and 4 carry one more dummy pair each in the top level, and the dummy enable gate moves from tap2 to tap1.

| Attempt | Change | Result | Run |
|---|---|---|---|
| 1 | hold clock stage on stage 3 alone, enable on tap3 | the hold latch closed 230 to 359 input degrees after the kept decision across the lock range, so at +2.6% it closed on the next decision and SAMPLE read low where the blend crossed 161 ps after the decision; the enable rose 423 to 441 degrees after the close and at least 280 before the opening | sampler bench, ss, 1.6 GHz, commit 325b0fb, stopped after the surveys |
| 2 | equal blend of stages 2 and 3, enable on tap2 | the hold latch closes 141 to 268 input degrees after the kept decision at ss, and every plateau reads the kept decision | sampler bench, ss, commit 8e1ac21 |

Stage 3 alone closed the latch about 90 degrees later than the slave's hold allows at ss, because the hold clock stage's own delay adds to the ring's phase. The blend takes those 90 degrees back without a phase buffer.

The figures below come from `signoff sim -j 1 signoff/alnyx.toml sampler --corner ss --at fin=...` (and `--corner tt`, one input end at a time) on the schematic (reduced deck), with the detector and top level of commit 8e1ac21. The ss runs used the bench of that commit and the tt runs the bench of commit 51186d9, which only stops reading hold closes on plateaus that slip. The -40 C rows are the drift runs' plateaus with the centring code.

| Figure | ss 1.6 GHz | ss 1.2 GHz | tt 1.6 GHz | tt 1.2 GHz |
|---|---|---|---|---|
| hold latch closes after the kept decision (deg) | 144 to 268 | 141 to 240 | 138 to 262 | 134 to 237 |
| enable after the close, before the opening (deg, least) | 338, 372 | 252, 461 | 247, 450 | 173, 541 |
| the same at -40 C: close (deg) | 173 to 240 | 152 to 231 | 164 to 230 | 149 to 245 |
| the same at -40 C: enable after the close, before the opening (deg, least) | 449, 256 | 356, 342 | 280, 429 | 201, 510 |
| plateaus where SAMPLE disagrees with the timing | 0 | 0 | 1 | 0 |
| Adler centre, half width (%) | -0.01, 5.69 | +0.67, 9.64 | -3.17, 5.95 | -0.21, 6.47 |
| gain (ps per %) | 20.8 | 18.0 | 32.4 | 22.8 |
| aperture (ps) | -15.7 | -2.3 | -22.4 | -23.8 |
| offset at code 128 (deg, limit 10) | -53.0 | -30.6 | -0.6 | -13.3 |
| centring code, centred offset (deg, limit 10) | 15, +0.39 | 55, -0.12 | 127, +0.41 | 96, -1.46 |
| trim step, largest read (deg, limit 5) | 1.10 | 0.74 | 1.73 | 3.27 |
| trim range (deg) | 163 | 162 | 164 | 166 |
| trim settling (ns, limit 200) | 52.5 | 60.0 | 5.0 | 6.7 |
| centred drift (deg, limit 30) | none | none | 44.6 | none |
| CPU (s) | 555 | 647 | 919 | 1186 |

At tt and 1.6 GHz the survey counted the -6.8% plateau as locked although the -5.4% plateau had slipped, and the hold latch's close moved from 138 to 174 degrees across that plateau, so the injection phase was still walking. The Adler fit took it in and put the centre at -3.17%, where the earlier runs and the same run's -40 C fit (centre -0.18%) put it near zero. The tt offset, centring and drift figures in the table are read against that centre and do not count as passes. The same plateau is the one where SAMPLE disagreed with the timing. The hold and enable figures do not depend on the fit.

The detector now decides at ss and 1.6 GHz, and the enable keeps at least 247 input degrees of margin on either side of the hold at ss and at tt and 1.6 GHz, and at tt and 1.2 GHz it rises 173 degrees after the close and 541 before the opening, including the -40 C plateaus, where the slower phase buffer moves it up to 110 degrees later. At tt and 1.2 GHz the untrimmed offset (-13.3 degrees), centring code (96) and largest trim step (3.27 degrees) match the detector's before the hold latch (-13.2 degrees, code 96 and 3.27 degrees). Its -40 C run put code 96's flip 6.6 degrees from that temperature's Adler centre, and at 125 C the blend crossed before the decision on every locked plateau, as it did before the hold latch, so it gave no drift figure. At 1.2 GHz the ss lock fit is poor (its high edge lies at +10.3% while the surveys slip at +5.3%), so the centred offset there is read against a centre that the surveys do not confirm.

## Cold runs at ss

At ss and -40 C the trim did not reach the flip at either input end with this cell. With the centring code found at 125 C (15 and 55), the blend crossed 15 to 195 ps after the decision on every locked plateau, and code 0 still left it 65 ps (1.6 GHz) and 24 ps (1.2 GHz) after the decision near the centre. The cause was the blend stage's tail, and the cascodes that fix it are described in the note on the detector's cold timing, with the ss runs after the fix.

Near the aperture some codes read SAMPLE 0.50 (code 15 at 1.6 GHz, code 50 at 1.2 GHz, ss), and at 1.2 GHz code 50 read 0.50 while code 54 read 0.00, so the kept decision alternates between ring cycles within a few picoseconds of the aperture. The same alternation showed over about 8 ps at ss and -40 C after the fix.
