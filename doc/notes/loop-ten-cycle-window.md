# loop: ten-cycle runs of one pump window

## Design

Each ten-cycle run holds the whole deck with the pump closed for three injection time constants, but never less than 30 ns, then releases HOLD and runs until ten input cycles around the first pump window after release are complete. The window is read half a ring cycle before it opens and half a ring cycle after it closes, so both reads fall at the same phase of the ring and its ripple on VCTRL cancels. Every PH output must have one rising edge per four input cycles over the ten cycles, and the packet must move VCTRL the correcting way by at least half the model's code-1 packet. The 30 ns floor is kept because the sampler's input lag on the whole deck took about that long to settle after the kick at ss (design note on the ten-cycle runs' sign). At tt and 1.6 GHz the injection time constant is 2.5 ns. A run lasts the settle, one divided cycle and ten input cycles, 56.7 ns at 1.6 GHz, against 235 ns for the ten divided cycles that it replaced.

## Runs

| Run | Detector | Slow start | Fast start | CPU of the two runs (s) | Loop bench (s) |
|---|---|---|---|---|---|
| ss, commit dd2511f | stage-delay flop | -43.9 uV, right | -9.2 uV, wrong way | 66.3, 47.9 | 505 |
| tt, commit e65858b | ipd | +12.0 uV, wrong way, one PH5 period miscounted | fails | 82.7, 80.5 | 624 |
| tt, commit 7feb572 | ipd | -55.4 uV, right | -55.5 uV, wrong way | 79.0, 73.5 | 595 |
| tt, commit e8b21e0 | ipd | -55.3 uV, right | -72.5 uV, wrong way | 73.1, 84.7 | 663 |
| ff, commit e8b21e0 | ipd | -68.9 uV, right | -67.8 uV, wrong way | 124.4, 87.1 | 899 |

They come from `signoff sim signoff/alnyx.toml loop --corner ss` (tt, ff) on the schematic, with two simulations side by side on 2 cores. Before this change the loop bench took 890 to 967 s at ss with ten divided cycles, and 3021 s at tt with the whole-transistor loop.

## The first run with the ipd

At tt the ring did not lock in either ten-cycle run. The injection phase of PH0 turned once every 16 ns or so, which is a ring about 4% off the input, while the settling run on the fitted ring locked and settled 0.22% fast of the centre. The model bench's reduced deck, which gives the band curves and so the calibrated VCTRL, carried no load for the detector on the ring nodes, while the top level now puts the detector's blend pairs on stages 1 and 2, dummy pairs on stages 3 and 4 and a 3 fF route on every ring node. At about 109 fF a node that is a 4% slower ring. The reduced decks of the model bench and the noise estimate now copy the top level's dummy pair onto every stage with its routes.

## Where the whole deck's detector settles

With the ring's loads in place the ring locks in both ten-cycle runs at tt, and the slow start corrects, but the fast start moves VCTRL down too. The settling run, which puts the same transistor detector on the fitted ring, settled 0.40% fast of the model's centre at commit 7feb572. Loading the latch runs' receivers as the top level loads the receiver moved the latch's flip from +51.8 to +45.8 ps of blend lag, and the settling run then settled 0.018% slow of the centre (commit e8b21e0), so the model and the settling run now agree. The whole deck still reads a slow ring at 0.3% fast, so its detector zero lies more than about 7 ps of blend lag from theirs. The whole deck differs from both in the ring's real stage waveforms (the latch runs and the fitted ring drive the detector with sines), in the detector's own blend pairs on stages 1 and 2 (the reduced decks carry copies of the dummy pair, whose drains sit at VDD), and in the enable's timing through the real phase buffer. None of these has been isolated yet. A held run of the whole deck with the input ramped slowly across the centre, as in the design note on the ten-cycle runs' sign, would locate the whole deck's flip.
