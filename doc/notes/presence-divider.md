# Presence divider and slip samplers

## Design

The receiver output (rxp, rxn) drives a CML divide-by-two (`cml_div2`), a master and a slave latch with poly loads and 40 uA tails from NBIAS, followed by level-shifting followers and a CML to CMOS converter. Its CMOS output (half, at the input divided by 2) clocks a TSPC chain (`tspc_chain`) of five divide-by-two stages, so PRESCK is the input divided by 64, 19 to 25 MHz over the link range. The first TSPC stage gives q4, the input divided by 4, and a TSPC flop clocked on the falling half-rate edge holds q4 one input period late. The pair steps through the Gray sequence 00, 01, 11, 10, one state an input period, and static inverters drive it as GRAY1 and GRAY0. Two slip samplers (`slip_sampler`, two TSPC flops each) take the pair once a ring cycle on PH4 and PH5, which lie half an input period apart, as SLIPA1 and SLIPA0 and as SLIPB1 and SLIPB0. The six other taps each carry a slip sampler with its data held high as a dummy, so every PH output has the same clock pins. The dummy's clock pins present 7.5 fF and an active sampler's 8.2 fF (pin charge runs at tt).

| Port of the top level | Meaning |
|---|---|
| PRESCK | input divided by 64, for the logic's presence count |
| SLIPA1, SLIPA0 | Gray count of the input divided by 4, sampled on PH4 |
| SLIPB1, SLIPB0 | the same count sampled on PH5 |

With no input the receiver rests on a known rail (see the note on the receiver's rest state), which holds the divide-by-two's clock pair steered, so neither latch can run by itself.

## Measurement

The sampler bench calls `presence_figures` in `alnyx/presence.py` once the lock edges are known. It applies the logic's rules to the simulated samples.

- Slips. The ring acquires at the lock centre and holds there, then at 0.8 of the half width below the centre and at 0.8 above it, each for 3.4 ring cycles, on the reduced deck with the divider and the slip samplers. Each tap's Gray state is read after every rising edge of its clock. The reference is the set of states seen at the centre, and a slip is flagged where a state outside it comes on two successive samples. The tap with fewer flags is the one that centring keeps.
- Divider ratio. Every PRESCK interval on the plateaus must be 32 input periods.
- Presence. A deck of the receiver and divider runs the input for 200 ns and then stops it at a zero crossing. PRESCK's rising and falling edges are counted in every window of 16 REFCLK cycles (10 ns each) that opens on a REFCLK edge. While the input runs every window must hold at least 3. After the stop no window may hold 3, and the divider must not move 5 ns after the stop. An undriven receiver and divider beside it must not move after its first 20 ns.

`presence_wrong` is the sum of the kept tap's flags, the wrong intervals, the windows read wrongly and the divider moves, and the presence row holds it to 0.

## Results

The runs below set the bench's environment by hand with copies of the corner headers that signoff writes. Each found the band, the free-running curve and the lock edges with the bench's own functions (or took the edges of an earlier run of the same circuit at that corner and input, where marked) and then called `presence_figures` as the sampler bench does (schematic, commit b81e303, 200 mVpp). They are not runs of the whole sampler bench. The Gray states are the state numbers read on each plateau's hold, in the order centre, -0.8 and +0.8 of the half width.

| Corner, input | Lock edges (%) | States A | States B | Flags A, B | Edges a window, running | presence_wrong | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, 1.6 GHz | -7.05, +5.25 (earlier run) | 222, 22, 222 | 222, 222, 222 | 0, 0 | 8 | 0 | 118 |
| tt, 1.2 GHz | -8.85, +6.15 (earlier run) | 000, 333, 000 | 000, 00, 111 | 2, 2 | 6 | 2 | 124 |
| ss, 1.6 GHz | -4.95, +3.15 (earlier run) | 222, 22, 222 | 222, 222, 222 | 0, 0 | 8 | 0 | 102 |
| ss, 1.2 GHz | -7.95, +5.55 | 000, 33, 000 | 000, 000, 111 | 1, 2 | 6 | 1 | 108 |
| ff, 1.6 GHz | -4.95, +3.75 (earlier run) | 333, 333, 000 | 000, 00, 011 | 2, 1 | 8 | 1 | 122 |
| ff, 1.2 GHz | not found | | | | | no figure | |

At ff and 1.2 GHz the lock-edge search of the harness (the bench's default surveys, not the sampler bench's longer low survey) found no low edge within 9.6% of the centre, so no presence figure was obtained there.
In every run the PRESCK intervals on the plateaus were 32 input periods (31.8 to 32.2 between linearly interpolated crossings), every window held 6 (1.2 GHz) or 8 (1.6 GHz) edges while the input ran and none after it stopped, and neither divider moved after the stop. The CPU is that of `presence_figures` alone, on a machine shared with other simulations. The lock-edge search before it took 200 to 300 s, which the sampler bench spends anyway.

## Open

The slip taps fail at tt and ss at 1.2 GHz and at ff at 1.6 GHz. In each failing run both taps read the same state at the centre, one tap steps back by one state at -0.8 and the other steps on by one at +0.8. A rerun at tt and 1.2 GHz with GRAY1 and GRAY0 saved (same edges, presence_wrong 2 again) shows why. PH4's rising edge lies 281, 334 and 379 input degrees after an input rising edge at -0.8, the centre and +0.8, a spread of 98 degrees, and PH5's lies 180 degrees later. The Gray bits do change one an input period, but at 187 to 269 input degrees, because GRAY1's rising and falling edges lie 55 degrees apart and GRAY0's 35 degrees apart, and the two bits' paths differ by about 45 degrees. With the flops' setup time added, about 130 degrees of every input period cannot be sampled. At -0.8 PH4 samples 12 degrees (28 ps) after GRAY1 changes, and at +0.8 PH5 samples inside the changes, so neither tap holds across the range.

The fix is to narrow the changes (equal rise and fall on the GRAY drivers and matched paths for the two bits) and to place them midway between the two taps' ranges, for example by delaying the Gray outputs about 60 input degrees at tt, and then to check the placement at every corner. It was not made in this branch, so the row stays pending.

An earlier version of the divider, whose second Gray flop was clocked from an inverter on the single converter's output, gave states 222 on both taps at every plateau at tt and 1.2 GHz, but at ss and 1.6 GHz its taps read states two apart (the note on the slow corner of the divider covers the converter).

The part of the sampler bench in `alnyx/presence.py` takes about 100 to 125 s of CPU an input end, so about 230 s a corner against the 150 s planned. The three presence flops that it replaces took 60 to 124 s an input end. The stopped-input deck takes 40 to 52 s of that, nearly all while the input runs, because its time step must stay at a twentieth of an input period (a fifth lost the divider's input at ss).
