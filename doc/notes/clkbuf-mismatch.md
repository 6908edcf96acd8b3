# clkbuf: delay mismatch at 400 MHz

## What failed

The self-bias was expected to cancel the offset of each input inverter, so that the eight phase buffers would add little to the phase spacing error. In a tt_mm run with 12 ring-driven instances the delay from the input crossing to TAP has a standard deviation of 12 ps. The replica instances, driven at 1.6 GHz by 150 mV CML, spread by only 3.3 ps.

| Input stage (N/P width, um) | Cross-coupled pair L | Instances | TAP delay sigma |
|---|---|---|---|
| 0.84/1.2 | 0.5 um | 8 | 16 ps |
| 1.2/1.68 | 1 um | 8 | 13 ps |
| 1.68/2.4 | 1 um | 12 | 11 ps |
| 1.2/1.68 (final) | 1 um | 12 | 12 ps |

## Cause

The ring edge reaches the gate at about 1 V/ns with 0.78 V peak-to-peak. The input inverter is driven through its whole range, and its output crosses VDD/2 only when the gate is about 150 mV past its bias point. That dynamic offset depends on the strength of the inverter and of the cross-coupled pair, and its spread of about 10 mV at 1 V/ns becomes 10 to 12 ps. The self-bias sets the gate to the mean of the output, which follows only part of a shift of the trip point when the output swings from rail to rail. In the replica the inverter stays linear and the bias sits at its trip point, which is why it matches well.

## Fix

No fix within the power budget. Wider input devices help slowly, and the longer cross-coupled pair (L = 1 um) was kept because it is weaker and better matched. Note that the adjacent phase spacing error from two buffers is about 17 ps (sigma), above the 12 ps limit for the whole path, so the phase spacing row will not pass on the buffers as they are.

## Run that showed it

A scratch deck of 12 ring-driven instances (tb_clkbuf drive at 400 MHz, 150 fF on OUT) and 4 replica instances on the tt_mm models, rndseed 7.
