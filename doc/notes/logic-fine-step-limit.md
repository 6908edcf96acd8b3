# Fine step reached the pump limit in one step at ff

## What failed

Calibration at the ff model parameters and 1.6 GHz failed in the fine step (`python3 benches/logic.py bench --cases centring_ff`) with the first pump limit of 2048 packets. The model's own calibration fails at ff and 1.2 GHz too, after 4400 packets.

## Cause

At ff every band runs fast at the 0.8 V preset, so the band search keeps band 7 at 515 MHz, 659 counts against a target of 512 (1.6 GHz) or 384 (1.2 GHz). The first burst of the fine step was 16 packets per count of error, 2352 packets at 1.6 GHz, which is already past a limit of 2048, so the step failed before it had pumped at all. At 1.2 GHz the first burst would be 4400 packets, past a limit of 4096.

## Fix

Each burst is now capped at 512 packets, the gain halves whenever the error changes sign, and the limit resets to 4096 packets. Both ff cases calibrate and lock. Note that the ff band curves do not reach 300 MHz near the preset, so at ff and 1.2 GHz the fine step moves VCTRL a long way from it.
