# Sampler bench: a locked ring read as slipping

## What failed

The first sampler bench run at tt and 1.6 GHz (`signoff sim signoff/alnyx.toml sampler --corner tt`, schematic) read the held plateau at +0.8% of detune as slipping, then +1.6% as locked, and the refining round put the high lock edge near +0.7%. At 1.2 GHz the high survey gave locked, locked, slipping, locked and slipping from +0.8% to +4.2%.

## Cause

The held staircases of the lock-edge searches count the input periods in each ring period, and any count other than four is taken as a slip. At +0.8% the injection phase converged from 347 to 361 degrees, a drift of 1.4 degrees over the hold window, but it crossed 360 degrees. There one ring period spans three or five input edges as counted, so a locked plateau was called a slip. At tt and 1.6 GHz the ring locks at about 341 degrees at the centre, so part of the lock range lies across the wrap.

## Fix

The sampler bench runs one short locked plateau at the centre VCTRL first. Where stage 1 locks within 90 degrees of 0, every later run of the bench takes stage 2's crossing as the ring's edge, which lies half an input period later, so the measured phase moves 180 degrees away from the wrap. Offsets are differences of phase and do not depend on the choice. Delaying the forwarded clock does not help, because the locked ring follows the input and the injection phase stays where it was (tried once at tt, phase -19.2 degrees before and after).

The lock-range bench and the model bench use the same slip count on stage 1, so their edges are at risk wherever stage 1 locks near 0 degrees, and the count itself should be made to ignore the wrap.
