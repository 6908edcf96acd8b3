# Tracking sampler: the ring's lag turns over on the slow side

## What was seen

The sampler bench reads TAP0's lag on the TAP7/TAP1 midpoint on every locked plateau of its lock-edge search. At tt the lag does not fall steadily with detune across the lock range. It rises from the low edge to a peak and only then falls through the centre to the high edge (`signoff sim signoff/alnyx.toml sampler --corner tt`, schematic).

| Input | Low edge | Peak of the lag | Centre | High edge |
|---|---|---|---|---|
| 1.6 GHz | -6.45%, -1.5 ps at -6.30% | +7.2 ps at -3.60% | -1.35%, about +5.5 ps | +3.75%, -3.7 ps at +3.60% |
| 1.2 GHz | -7.65%, -4.3 ps at -7.50% | +12.1 ps at -3.60% | -1.35%, about +10.2 ps | +4.95%, -6.6 ps at +4.80% |

The CI run of the earlier bench showed the same shape at ss and ff at 1.2 GHz (peaks of +19.6 ps at -3.3% and +1.7 ps at -3.4%).

## What it means

The loop settles only where the lag falls as the detune rises, as it does at the centre. Slow of the peak the slope has the other sign, so the sampler there drives the ring away from the centre. With the flip centred, the sampler reads the same way from the centre out to about 0.77 of the half width on the slow side at 1.6 GHz and 0.58 at 1.2 GHz (where the lag comes back down to its value at the centre), and past that point it drives the ring to the low edge. A ring that is pushed beyond that point, for example by a supply step, is not pulled back by the tracking loop.

The earlier bench took the first crossing of the lag and the flop's flip point from the slow side as the settling point, which on this curve can be the unstable one. The settling point is now the crossing where the lag falls, nearest the centre, and the drift runs take only a flip in the direction seen at the centre.

## Open

The capture range of the tracking loop on the slow side is not a row. It needs a decision at the next design review: either a row on the span over which the detector has the right sign, or a detector whose lag stays monotonic across the lock range.
