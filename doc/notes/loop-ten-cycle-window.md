# loop: ten-cycle runs of one pump window

## Design

Each ten-cycle run holds the whole deck with the pump closed for three injection time constants, but never less than 30 ns, then releases HOLD and runs until ten input cycles around the first pump window after release are complete. The window is read half a ring cycle before it opens and half a ring cycle after it closes, so both reads fall at the same phase of the ring and its ripple on VCTRL cancels. Every PH output must have one rising edge per four input cycles over the ten cycles, and the packet must move VCTRL the correcting way by at least half the model's code-1 packet. The 30 ns floor is kept because the sampler's input lag on the whole deck took about that long to settle after the kick at ss (design note on the ten-cycle runs' sign). At tt and 1.6 GHz the injection time constant is 2.5 ns. A run lasts the settle, one divided cycle and ten input cycles, 56.7 ns at 1.6 GHz, against 235 ns for the ten divided cycles that it replaced.

## Runs

| Run | Detector | Slow start | Fast start | CPU of the two runs (s) | Loop bench (s) |
|---|---|---|---|---|---|
| ss, commit dd2511f | stage-delay flop | -43.9 uV, right | -9.2 uV, wrong way | 66.3, 47.9 | 505 |
| tt, commit e65858b | ipd | +12.0 uV, wrong way, one PH5 period miscounted | fails | 82.7, 80.5 | 624 |

Both come from `signoff sim signoff/alnyx.toml loop --corner ss` (tt) on the schematic, with two simulations side by side on 2 cores. Before this change the loop bench took 890 to 967 s at ss with ten divided cycles, and 3021 s at tt with the whole-transistor loop.

## The first run with the ipd

At tt the ring did not lock in either ten-cycle run. The injection phase of PH0 turned once every 16 ns or so, which is a ring about 4% off the input, while the settling run on the fitted ring locked and settled 0.22% fast of the centre. The model bench's reduced deck, which gives the band curves and so the calibrated VCTRL, carried no load for the detector on the ring nodes, while the top level now puts the detector's blend pairs on stages 1 and 2, dummy pairs on stages 3 and 4 and a 3 fF route on every ring node. At about 109 fF a node that is a 4% slower ring. The reduced decks of the model bench and the noise estimate now copy the top level's dummy pair onto every stage with its routes.
