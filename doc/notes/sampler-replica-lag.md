# Replica data path lags the clock path

## What failed

The tracking sampler was to sample the receiver output through a replica of the clock path, so that the buffer and blend delays cancel. The buffer's testbench showed that its replica instance, driven by the receiver's 1.6 GHz CML output, lags a phase buffer driven by a 400 MHz ring edge by 110 ps at tt, 48 ps at ss and 197 ps at ff (`tb_clkbuf`). That is 28 to 113 input degrees, against a limit of 10 untrimmed and a trim of about 17 ps.

## Cause

The buffer's delay depends on its input. A slow ring edge passes the self-biased input inverter with a phase lead from the bias resistor, while the small, fast CML wave does not, so the same circuit has different delays on the two paths, and the difference moves with the corner.

## Fix

The tracking sampler now compares stage 1's delay with stage 2's, using phase outputs alone. Its clock is the blend of PH7 and PH1, and its data is PH0, so all three inputs pass through identical buffers driven by identical ring edges. The flop flips when PH0 sits midway between PH7 and PH1. A fast ring lengthens stage 1, because the injection holds the ring at a quarter of the input frequency, so PH0 arrives late, the flop reads 0, and QB pumps VCTRL up. On the behavioural blocks the loop settled 1.5 input degrees from the lock centre with this detector (`benches/loop.py loop`, behavioural cells). The receiver's replica now serves only the presence samplers, which sample at single phase outputs half an input period apart.
