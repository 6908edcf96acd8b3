# Gray count changes against the slip taps

## What failed

The slip samplers flagged slips inside the lock range at tt and ss at 1.2 GHz and at ff at 1.6 GHz (presence_wrong 2, 1 and 1, commit b81e303). GRAY1 came from an inverter on q4, the output of the chain's first TSPC stage, which also carried stage 2's clock pins and a keeper. GRAY0 came from an inverter on a separate flop clocked on OUTB. The four changes of the pair in one cycle of the count lay between 187 and 269 input degrees at tt and 1.2 GHz, because each TSPC output rises through two stages and falls through one, and the two bits had different flops and loads. With the samplers' setup time, about 130 degrees of every input period could not be sampled, while PH4 moves about 100 degrees between 0.8 of the half width below and above the centre.

## Fix

Both bits now come from a Johnson pair of two equal TSPC flops, a clocked on OUT and b clocked on OUTB one input period later. Flop a takes b, and flop b takes GRAY1, which gives the loop its single inversion, so the pair steps through the Gray sequence. Each flop drives only its own Gray inverter, its keeper and a dummy pin pair, and stage 2 of the chain is clocked from a buffer on a with an equal dummy buffer on b. The Gray inverters have equal 0.84 um devices, which makes a bit's rise (a flop fall and an inverter rise) about as fast as its fall (a flop rise through two stages and an inverter fall).

A weak pull-up on each flop's dynamic node, gated by the flop's output, was tried and withdrawn. With the input stopped and OUT high, the operating point of the stopped-input deck left node ay at 0.85 V at ss, and a leaked to the other rail about 280 ns later, which moved PRESCK once in the undriven divider (presence_wrong 1 at ss and 1.6 GHz, note on the presence divider). A 0.42/1 um pull-up held the undriven chain for 400 ns in a deck of the receiver and chain alone, but in the reduced deck of the presence runs the operating point then failed (gmin and source stepping) and the transient had not finished after 8 minutes of CPU at tt and at ff, while the first 3 ns took 7.5 s without the pull-ups. Note that a single move of PRESCK cannot make the logic read a stopped clock as present, since that needs 3 edges in a window.

## Attempts

Each figure is the span of the four Gray changes in input degrees after a rising input crossing, from a standalone deck of the receiver, the divide-by-two and the chain with two slip samplers as the load (schematic, 60 input periods, a scratch deck not kept in the project, with the receiver's first 12/0.15 um pair).

| Change | tt 1.2 | tt 1.6 | ss 1.2 | ss 1.6 | ff 1.2 | ff 1.6 |
|---|---|---|---|---|---|---|
| first chain (commit b81e303) | 191 to 273 | 268 to 375 | 293 to 402 | 93 to 238 | 132 to 203 | 208 to 303 |
| Johnson pair, 0.42 um driver NMOS | 206 to 250 | | | | | |
| Johnson pair, 0.84 um driver NMOS (kept, commit 8ddca6d) | 209 to 215 | 291 to 299 | 316 to 321 | 124 to 129 | 145 to 156 | 227 to 241 |
| with the 0.42/1 um dynamic-node pull-up | 216 to 232 | 301 to 322 | 327 to 342 | 139 to 157 | 150 to 172 | 233 to 261 |
| with a 0.42/2 um pull-up | 222 to 246 | 309 to 340 | 337 to 358 | 149 to 179 | 154 to 184 | 238 to 278 |
| 0.42/1 um pull-up, 1.26 um driver NMOS (withdrawn with the pull-up) | 219 to 220 | 304 to 306 | 325 to 332 | 132 to 147 | 152 to 162 | 236 to 249 |
| 0.42/1 um pull-up, 1.68 um driver NMOS | 214 to 222 | 298 to 309 | 317 to 335 | 123 to 152 | 154 to 158 | 238 to 243 |

The 2 um pull-up resolved the stopped chain too slowly (the undriven chain still moved at 280 ns) and loaded node a more. At the crossings the kept chain gives 71 to 108 degrees at ss, -40 C and 1.2 GHz and 189 to 270 degrees at 1.6 GHz, because the PMOS is slow when cold, so the window is much wider there than at the sign-off corners. At ff, 125 C and 1.6 GHz the divide-by-two's OUTB converter does not toggle (note on the presence divider at the fast and hot crossing), so there is no figure.

## Placement

The slip flop's capture instant does not sit at its clock's mid-rail crossing, because the tap's edge takes about 90 ps from rail to rail. At ff and 1.6 GHz a change 40 to 60 ps before TAP4's crossing was missed, while at ss and 1.2 GHz a change 1 to 7 degrees after TAP5's crossing was still caught. The capture instant therefore moves from about 35 input degrees before the crossing at ff to a few degrees after it at ss.

The two taps' ranges and the Gray changes both move with the corner by roughly a fixed time, since the phase buffers and the chain are CMOS delays. Midway between the taps lies 90 degrees from TAP4, modulo 180. If d is the Gray path's delay less the tap path's, d times 1.2 GHz and d times 1.6 GHz would both have to be odd multiples of a quarter, and their ratio of 4 to 3 rules that out. A sweep of an added delay from 0 to 400 ps against the taps' measured ranges (scaled by corner or not) found no value that clears both taps at all five measured points, while with no added delay the better tap clears the Gray window by at least 29 degrees at every point. No delay was therefore added. A placement midway at both input ends needs a quarter input period that follows the ring, for example slip taps on the blends of PH4 and PH5 and of PH5 and PH6 (the presence flops' QUARTER blend), with the chain's delay then matched to the phase buffers' delay. That changes the slip sampler's ports and was not built.
