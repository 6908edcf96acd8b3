# Sampler bench: a locked ring read as slipping

## What failed

The first sampler bench run at tt and 1.6 GHz (`signoff sim signoff/alnyx.toml sampler --corner tt`, schematic) read the held plateau at +0.8% of detune as slipping, then +1.6% as locked, and the refining round put the high lock edge near +0.7%. At 1.2 GHz the high survey gave locked, locked, slipping, locked and slipping from +0.8% to +4.2%.

## Cause

The held staircases of the lock-edge searches count the input periods in each ring period, and any count other than four is taken as a slip. At +0.8% the injection phase converged from 347 to 361 degrees, a drift of 1.4 degrees over the hold window, but it crossed 360 degrees. There one ring period spans three or five input edges as counted, so a locked plateau was called a slip. At tt and 1.6 GHz the ring locks at about 341 degrees at the centre, so part of the lock range lies across the wrap.

## Fix

The sampler bench runs one short locked plateau at the centre VCTRL first, and then delays the forwarded clock in every later run so that the centre's phase sits at 180 degrees. Across the lock range the phase moves by under 180 degrees either way of that, so no locked plateau crosses the wrap. Offsets are differences of phase and do not depend on the delay. The lock-range bench and the model bench use the same slip count with no delay, so their edges are at risk wherever the centre's phase lies near 0 degrees, and the count itself should be made to ignore the wrap.
