# Tracking sampler: drift after centring

The `centred_drift` row holds the offset of the settling point from the lock centre at -40 and 125 C, with the band and trim code that centring found at the corner's own temperature, to 30 input degrees. It is not met.

## Method

For each temperature other than the corner's own, the sampler bench writes a copy of the corner header at that temperature, finds the free-running VCTRL for the target again, and runs the lock-edge surveys (plateaus 1.2% of detune apart) with the tracking flop at the found code in the deck. Each locked plateau gives the sampler's majority, TAP0's lag on the TAP7/TAP1 midpoint and the injection phase. The settling point is the change of the sampler's majority in the same sense as at the corner's centre (the sense in which the loop is stable), nearest the centre. The figure is the largest offset over the ends of the edge and flip brackets. Where no such change lies inside the lock range, the loop has no settling point there and the bench prints no figure, so the row fails.

The low side is surveyed first. Where every locked point from the low edge to -1.2% reads the level that the sampler has above its settling point, that point lies beyond the low edge, and the high side is not surveyed, since neither its edge nor the centre can change the result. Above -1.2% the ring's lag falls between every pair of measured points at every corner's own temperature, so no settling point can lie there unless a hump narrower than the 1.2% spacing hides one, which a full survey would miss as well.

## Results

From `signoff sim signoff/alnyx.toml sampler --corner tt`, `--corner ss` and `--corner ff` (schematic). The lag is TAP0's lag at that temperature's lock centre.

| Corner, input | Code | Temperature | Lag at the centre | Result |
|---|---|---|---|---|
| tt, 1.6 GHz | 157 | 27 C | +5.5 ps | centred, -0.4 deg |
| | | -40 C | 0.0 ps | settles -9.5 deg from the centre, at most 19.0 over the brackets |
| | | 125 C | +11.4 ps | the sampler reads low from -4.8% to +2.4%, no settling point |
| ss, 1.6 GHz | 147 | 125 C | +5.3 ps | centred, 0.0 deg |
| | | -40 C | -10.2 ps | the sampler reads high from -4.8% to +2.4%, no settling point |
| ss, 1.2 GHz | 171 | 125 C | +17.5 ps | centred, -0.3 deg |
| | | -40 C | -16.5 ps | the sampler reads high from -7.2% to +3.6%, no settling point |
| ff, 1.6 GHz | 106 | -40 C | -3.9 ps | centred, +1.4 deg |
| | | 125 C | -0.4 ps | the sampler reads high from -1.6% to +1.2% (surveys 0.4% apart), no settling point |
| ff, 1.2 GHz | none | | | no trim code, because the flop does not respond to its trim at a 300 MHz clock |

## Cause

The ring's own lag at the sampler inputs moves with temperature by far more than the detector can absorb. At ss it falls by 15.5 ps (1.6 GHz) and 34 ps (1.2 GHz) from 125 to -40 C, while the detector moves 1.3 to 1.7 ps for 1% of detune at the centre, so the point where the lag meets the flop's flip moves by 9 to 25% of detune, beyond the lock range. At tt the lag rises by 5.9 ps from 27 to 125 C, and at ff by 3.6 ps from -40 to 125 C, where the lock range has narrowed to about 3% and the sampler reads high across all of it. At tt and -40 C the flop's own flip moved with the lag (the sampler balanced where the lag was about +1 ps, against +5.5 ps at 27 C), and the two nearly cancelled. The stage-delay detector compares the injected stage with the next one, whose delays depend on the bias that VCTRL sets, and VCTRL moves by about 0.17 V between 125 and -40 C at ss to hold the band's frequency.

The earlier figures of 190 and 268 degrees at ss came from a straight-line fit of the lag extended far beyond the lock range, and from edges at -40 C that a survey centred on the 125 C edges had not bracketed. They were not settling points, and the bench no longer extrapolates there.

## Fix

None in the bench. The architecture leaves the choice of detector to this row. The receiver-based detector of the injection phase has about 17 times the gain, so the same lag drift would move its settling point by about a seventeenth as far, if its own path offset does not drift more. Otherwise the trim must be searched again as the temperature moves, which the calibration does not do.
