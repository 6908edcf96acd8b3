# Drift margin of the kept slip tap

## What was found

The kept tap is the one whose Gray state holds across the centring walk, that is across the whole lock range of about 180 input degrees. The two taps are half an input period apart, so the kept tap's nearest boundary can lie as close as a quarter input period (90 degrees) to the lock centre, and the other at three quarters. A drift of the sampling point after hand-over by more than the near margin, toward it, is flagged as a slip by the set rule, because it shows the same state as a slip does.

## How the bench covers it

The logic bench's drift case (`gray_drift`) moves the sampling point by 150 input degrees either way after hand-over, with tap A's boundaries half a period from the lock centre and tap B's on it, so the kept tap has 180 degrees either way and no slip is flagged. The same drift against a kept tap whose boundary lies 90 to 150 degrees from the centre would flag a slip.

## Status

The placement of the Gray count against the slip taps comes from the circuits of the divider chain and the taps. It should put one tap's boundary at the lock centre at the nominal corner, so that the kept tap has about half a period each way, and the sampler bench should print the kept tap's margin at the drift temperatures.
