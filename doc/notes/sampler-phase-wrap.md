# Sampler bench: a locked ring read as slipping

## What failed

The first sampler bench run at tt and 1.6 GHz (`signoff sim signoff/alnyx.toml sampler --corner tt`, schematic) read the held plateau at +0.8% of detune as slipping, then +1.6% as locked, and the refining round put the high lock edge near +0.7%. At 1.2 GHz the high survey gave locked, locked, slipping, locked and slipping from +0.8% to +4.2%.

## Cause

The held staircases of the lock-edge searches count the input periods in each ring period, and any count other than four is taken as a slip. At +0.8% the injection phase converged from 347 to 361 degrees, a drift of 1.4 degrees over the hold window, but it crossed 360 degrees. There one ring period spans three or five input edges as counted, so a locked plateau was called a slip. At tt and 1.6 GHz the ring locks at about 341 degrees at the centre, so part of the lock range lies across the wrap.

## Fix

The lock-edge module now takes a slip from the injection phase itself. A plateau slips when its unwrapped phase spans half an input period or more after the settling time, or when one ring period holds two or more input periods too many or too few. A locked phase that dithers across 0 degrees makes single periods of three and five input periods, which no longer count. Every bench that uses the module (the sampler and lock-range benches) gets the fix, so the sampler bench no longer probes the phase at the centre first and no longer switches to stage 2 as its reference. The tests of the lock-edge module hold a phase dithering across 0 degrees in both senses, which must lock, and a phase running through 0 degrees either way, which must slip.

With the fix the sampler bench at tt and 1.2 GHz, where the search had stopped, found lock edges of -7.65% and +4.95% (`signoff sim signoff/alnyx.toml sampler --corner tt`, schematic).

Delaying the forwarded clock does not move the locked phase off the wrap, because the locked ring follows the input and the injection phase stays where it was (tried once at tt, phase -19.2 degrees before and after).
