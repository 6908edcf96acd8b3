# Lock edges from held staircases

## Method

The lock-range bench (`benches/lockrange.py`) and the sampler bench find the lock edges on a reduced deck. It is the top level (`circuits/alnyx.spice`) with the charge pump and the divider removed, their input pins replaced by their gate and route load, VCTRL driven by the bench, and the forwarded clock driven as a sine through 50 ohm a leg. The eight phase buffers keep their 150 fF loads. Runs that watch the ring alone (band search, free-running curve, edge search) also replace the four sampling flops by their clock and data pin capacitance (2.8, 7.5 and 3.4 fF, from the sampler testbench at tt), which the buffers' TAP outputs drive. The runs that read the samplers keep them.

The input frequency stays fixed, and VCTRL moves the ring instead. A detune is the input frequency less four times the ring's free-running frequency at that VCTRL, as a share of the input frequency, so the low edge is negative (input slow of the ring) and the high edge positive. The free-running curve comes from one staircase of seven VCTRL plateaus with injection gated off, fitted by a quadratic.

Each transient is a staircase of held plateaus, because the ring state carries over from one plateau to the next and a new run costs 10 ns of start-up and four ring cycles of acquisition at the centre (the ring locks within three cycles of the start there). For each edge:

1. A survey acquires at the centre and walks outward in steps of 1.2% of detune, 6.4 ring cycles a plateau, until lock fails. Where the fifth point still locks, three more points follow in a second survey.
2. A refining round acquires at the centre, ramps over eight ring cycles to the last locked survey point, holds it for five, and holds points inside the bracket, outward in turn, 14 ring cycles each.

The sampler bench holds three points in the round, which brackets each edge to 0.3% of detune, and the lock-range bench holds two, which brackets it to 0.4%. The edge is the middle of the final bracket. A plateau slips when its unwrapped injection phase spans half an input period or more, or when a ring period holds two or more input periods too many or too few, so a locked phase that dithers across 0 degrees is not taken for a slip.

## Lock or slow slip

Near an edge the injection phase moves slowly whether the ring locks or not (a saddle-node bottleneck), so a drift limit alone cannot tell them apart within a short plateau. A plateau counts as slipping when its phase slips as above, and otherwise as locked when the phase moves under 8 input degrees over the hold window or when its rate over the last third of the window is under 0.7 of its rate over the first third. A locked phase slows as it converges, while a slipping one moves steadily through the bottleneck and then speeds up.

At ss and 1.6 GHz on the first ring the same edge came out at +1.86% after two rounds of 25 ns plateaus and at +1.70% after one round, because the phase at +1.80% crept at about 0.7 degrees a nanosecond through a whole 25 ns plateau and was read once as locked and once as slipping. That is the resolution of the held method at this plateau length, about 0.1% of detune or 4% of the width. The refinement plateaus were lengthened to 35 ns with a 20 ns hold window for this reason.

## Cost

The first full lock-range run at ss and 1.6 GHz (first ring, samplers still in the deck) took 438 s of CPU for 12 runs on a loaded machine. With the low-threshold ring and the samplers replaced by their pin load, the bench took 277 and 412 s in CI. CI allows it 300 s for both input ends together.

The bench now counts two periods a band in the band search, holds five free-running plateaus, acquires for four ring cycles, surveys in steps of 1.2% and refines two points an edge, and runs one simulation at a time in each input end's bench. At ss it took 197 s at 1.6 GHz and 229 s at 1.2 GHz, 426 s together (`signoff sim signoff/alnyx.toml lockrange --corner ss`, schematic).

| Step | 1.6 GHz, CPU s | 1.2 GHz, CPU s |
|---|---|---|
| band search | 22 | 26 |
| free-running curve (two staircases at 1.6 GHz, where the first missed the target) | 43 | 26 |
| surveys (a second low survey at 1.2 GHz) | 62 | 93 |
| refining rounds | 71 | 85 |

The widths were 8.4% at 1.6 GHz and 12.4% at 1.2 GHz, each edge bracketed to 0.4%, so each width is known to 0.4%. At 1.6 GHz the sampler bench, which refines three points an edge, bracketed the edges at -4.8 to -5.1% and +3.0 to +3.3%, which overlap the lock-range bench's brackets of -4.8 to -5.2% and +3.2 to +3.6%, so the high edge lies between +3.2 and +3.3%. The bench still exceeds its budget by about 130 s. A first free-running staircase spaced wider, so that it brackets the target at once, would save about 20 s, and the rest needs fewer plateaus near the edges than a held search can tell apart.

## Slow bands and an edge that moves on a longer hold

With the low-threshold ring at ss the bench printed no width at either input end. At 1.6 GHz the band survey raised an error on band 7, which runs at 154 MHz at 0.85 V and so showed less than one period in a plateau sized for a 400 MHz ring. At 1.2 GHz the high survey counted +5.05% as locked on its 6.4-cycle plateau, and the refining round, whose plateaus are 14 cycles long, saw it slip there and stopped.

The band survey now passes over a band too slow to measure, since such a band runs at under half the target. A survey point that slips on the refining round's longer hold becomes the outer end of the bracket, and the round runs once more from the survey point before it, as often as there are survey points that held. At tt and 1.2 GHz the earlier search moved inward once and then stopped ("lock fails at +5.050%, inside the bracket"), because it allowed one such move. On the first ring at ss this changed neither width (6.125% at 1.6 GHz and 8.48% at 1.2 GHz, `signoff sim signoff/alnyx.toml lockrange --corner ss`).
