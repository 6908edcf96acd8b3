# loop: the whole-transistor loop exceeded CI's CPU budget

## What failed

The loop bench closed the whole-transistor loop at tt for 2.4 us, which took 2144 s of CPU (2302 s for the bench) in the CI run of commit 4a839db, against 900 s a corner. At ss and ff the same run takes 30 minutes to over an hour, so lock_corners had no figure there. The power bench took 555 s against 300, most of it in a band and VCTRL search on the whole deck.

## Cause

The whole deck costs about 21 ms of CPU a time step while it starts and about 11 ms a step once locked, and a time step is at most 12.5 ps (50 a cycle at 1.6 GHz). Any run that covers the pump's slew over a microsecond or more therefore costs well over the budget.

## Fix

CI now runs the substitute of the specification at tt, ss and ff. `ALNYX_WHOLE_LOOP=1` and `make loop-corners` still close the whole-transistor loop as before.

The settling run keeps the receiver (cml_rx), the tracking sampler (bbpd), the divider (div8) and the pump (charge_pump) as schematic transistors, wired and loaded as in the top level, and replaces the ring and its eight buffers with `ring_fitted`. That ring is a phase integrator driven by Adler's equation. Its free-running frequency is the corner's band curve from the model bench with the injection's DC shift. Its pull is the fitted half lock range times the sine of the injection phase, which it takes from the receiver's output by mixing it with its own fourth harmonic through two poles at the ring rate and normalising the result. Stage 1 carries the fitted PH0 lag (offset plus slope times detune), so TAP0 and TAP4 move against their neighbours exactly as the model bench measured at that corner. The taps reach the sampler through 1 kohm with 50 ps edges, as in the flop runs that fitted the sampler's offset, so the run compares the same two quantities as the model. The run starts from the model's calibration (band, trim and VCTRL 0.3% fast of its centre) and 45 input degrees off. Its length is 1.5 times the noiseless model's settling time from the same start plus the 300 ns hold window, within 600 ns and 2 us.

The ten-cycle runs use the whole deck with the pump held for 30 ns while the ring locks from its kick, then released. They read the VCTRL step of each of the first ten pump windows one ring cycle before the window opens and one after it closes, so the ring's ripple on VCTRL cancels, and they check one PH edge per four input cycles on every output over those cycles. The hold lasts 30 ns for the reason given in the design note "loop: the ten-cycle runs do not correct from both sides".

The power bench now finds the band and VCTRL from free runs of the ring with its receiver and buffers (the model bench's reduced deck), and averages the whole deck's supply power over four divided cycles after 20 ns in lock with the pump released. At tt it gave 5.61 mW, against 5.63 mW from the 2.4 us loop of commit 4a839db, in 188 s of CPU (80 s of search, 108 s on the whole deck), with `signoff sim signoff/alnyx.toml power --corner tt` on the schematic.

| Corner | Model fit and phase step (s) | Settling run (s) | Ten cycles slow, fast (s) | Bench (s) |
|---|---|---|---|---|
| tt | 263 | 204 (1110 ns) | 263, 322 | 1054 |
| ss | 218 | 229 (1500 ns) | 223, 218 | 890 |
| ff | 338 | 168 (780 ns) | 345, 360 | 1214 |

These figures come from `signoff sim signoff/alnyx.toml loop --corner tt` (ss, ff) on the schematic, each run beside five to seven other simulations on 8 cores. The CPU of one run rose by up to 40% with that load: the same ff model fit took 313 s in a quieter run, and a ten-cycle run at ss took 156 s there against 223 s here. The bench meets 900 s only at ss. The two whole-deck runs of 235 ns cost 220 to 360 s each and the model fit with the phase step 220 to 340 s, which leaves too little for a settling run of the specified length.
