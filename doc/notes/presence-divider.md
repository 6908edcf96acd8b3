# Presence divider and slip samplers

## Design

The receiver output (rxp, rxn) drives a CML divide-by-two (`cml_div2`), a master and a slave latch with poly loads and 40 uA tails from NBIAS, followed by level-shifting followers and a CML to CMOS converter for each output. OUT and OUTB each rise on the same transition of their own converter, an input period apart. In the chain (`tspc_chain`) two equal TSPC flops form a Johnson pair, a on OUT and b on OUTB, which steps through the Gray sequence 00, 01, 11, 10, one state an input period. Equal static inverters drive the pair as GRAY1 and GRAY0, and their four changes in a cycle of the count lie within a span of 5 to 16 input degrees at every corner and input end in the presence runs (note on the Gray count's changes). A buffer on a clocks four TSPC divide-by-two stages, so PRESCK is the input divided by 64, 19 to 25 MHz over the link range. Two slip samplers (`slip_sampler`, two TSPC flops each) take the pair once a ring cycle on PH4 and PH5, which lie half an input period apart, as SLIPA1 and SLIPA0 and as SLIPB1 and SLIPB0. The six other taps each carry a slip sampler with its data held high as a dummy, so every PH output has the same clock pins. The dummy's clock pins present 7.5 fF and an active sampler's 8.2 fF (pin charge runs at tt).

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

The runs below set the bench's environment by hand with copies of the corner headers that signoff writes. Each found the band and the free-running curve with the bench's own functions and then called `presence_figures` as the sampler bench does (schematic, commit 8ddca6d, receiver of commit 28daedb, 200 mVpp). They are not runs of the whole sampler bench. The lock edges at ff and 1.2 GHz come from the bench's edge search with the sampler bench's longer low survey (1.2 to 8.4% and three more steps), and the others from earlier searches of the same ring and receiver at that corner and input. The Gray states are the state numbers read on each plateau's hold, in the order centre, -0.8 and +0.8 of the half width.

| Corner, input | Lock edges (%) | States A | States B | Flags A, B | Edges a window, running | presence_wrong | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 GHz | -8.85, +6.15 | 000, 000, 000 | 000, 00, 000 | 0, 0 | 6 | 0 | 122 |
| tt, 1.6 GHz | -7.05, +5.25 | 222, 22, 222 | 222, 222, 222 | 0, 0 | 8 | 0 | 114 |
| ss, 1.2 GHz | -7.95, +5.55 | 000, 00, 000 | 000, 000, 333 | 0, 2 | 6 | 0 | 90 |
| ss, 1.6 GHz | -4.95, +3.15 | 222, 22, 222 | 222, 222, 222 | 0, 0 | 8 | 1 | 89 |
| ff, 1.2 GHz | -9.75, +6.75 | 000, 111, 000 | 000, 00, 000 | 2, 0 | 6 | 0 | 131 |
| ff, 1.6 GHz | -4.95, +3.75 | 000, 111, 000 | 000, 00, 000 | 2, 0 | 8 | 0 | 120 |

The kept tap flags no slip at any corner or input end. The other tap steps one state at 0.8 of the half width on one side at ss and 1.2 GHz and at ff, where its capture instant meets the Gray changes (note on the Gray count's changes). In every run the PRESCK intervals on the plateaus were 32 input periods (31.8 to 32.2 between linearly interpolated crossings), every window held 6 or 8 edges while the input ran and none after it stopped, and the driven divider did not move after the stop.

At ss and 1.6 GHz the undriven divider's PRESCK moved once, about 280 ns into the run. The stopped-input deck's operating point leaves flop a's dynamic node at mid-rail while OUT rests high, and it leaks to a rail. A single edge cannot make the logic read the clock as present. The pull-ups that removed it broke the reduced deck's operating point (note on the Gray count's changes), so it stands as the one wrong reading.

The CPU is that of `presence_figures` alone, 89 to 131 s an input end, of which the stopped-input deck takes 37 to 53 s. That is about 210 to 250 s a corner against the 100 s planned for the presence part of the sampler bench. The stopped-input deck's step must stay at a twentieth of an input period, because a fifth lost the divider's input at ss.

## Open

- The undriven divider's single PRESCK move at ss and 1.6 GHz keeps presence_wrong at 1 there.
- The Gray changes cannot be placed midway between the two taps at both input ends with a fixed delay, so one tap flags slips at ss and 1.2 GHz and at ff. The kept tap holds, with at least 29 degrees of clearance in the earlier runs.
- At ff and 125 C the divide-by-two stops (note on the presence divider at the fast and hot crossing).
- The presence part of the sampler bench takes about twice its planned CPU.
