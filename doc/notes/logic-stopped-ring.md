# Fine step hung on a stopped ring

## What failed

The band-target case outside every band (`python3 benches/logic.py bench --cases band_targets`, tt model parameters, a target 30% below band 7's slowest point) never finished. The fine step had pumped VCTRL to 1.004 V, past the point where the ring stops, and waited for a pump burst that was never acknowledged.

## Cause

The pump opens once per divided cycle and the burst counter runs on DIVCLK. Once the ring stops there is no DIVCLK, so no packet can bring VCTRL back and the handshake never completes. The ring count already returned zero on its reference-clock time-out, but the burst had none.

## Fix

The fine step gives each burst 8 reference cycles a packet plus 64, and ends in CAL_FAIL when the acknowledge does not come. A new start presets VCTRL again. The case now ends in CAL_FAIL, and a case with the preset above the stopping point checks that every band-search count times out to zero and that the calibration fails without a hang.
