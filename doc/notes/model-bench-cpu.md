# model: bench CPU over its 400 s a corner

The model bench must stay within 400 s of CPU a corner. In the CI run of commit 4a839db it took 498, 482 and 571 s at tt, ss and ff. At tt that was the survey (55 s), the detail runs (62 s), the two lock runs (103 s), the pump (14 s), the flop (16 s), the asymmetry check (43 s), the two noise estimates (177 s) and the model's own calibration and tracking (29 s).

## What was cut

- The noise estimate searched for its own operating point with three 28 ns ring runs at 0.7, 0.8 and 0.9 V, sometimes in two bands, although the detail runs had already measured the same band at 50 mV steps. It now takes the band, VCTRL and gain from the fitted band curve. At tt and 1.6 GHz the estimate took 61.6 s instead of 97.4 s, with the same 3.17 ps.
- The model no longer calibrates and tracks a second time with the flop's aperture alone to get a bandwidth for the noise estimate. The noise sources are estimated first, and the VCTRL part is high-passed afterwards by the bandwidth of the loop with the sampler noise, which is the bandwidth that the tracking_bandwidth row reports. The model's own CPU fell from 29 s to 15 to 19 s, and the estimate now uses the lower bandwidth, so the VCTRL part is no longer understated.

Each part's CPU is now printed, the noise estimate's parts included.

## What was tried and not kept

| Change | Effect | Run |
|---|---|---|
| 20 ISF kicks instead of 24 | 7 s saved, random jitter at tt and 1.6 GHz moved from 3.17 to 3.50 ps | `noise.estimate` at tt, band 4, 0.7807 V, outside the project tree |
| 1.5 fC kicks from the start, which would spare ss its second ISF run | random jitter at tt and 1.6 GHz moved from 3.17 to 2.33 ps | the same |
| asymmetry check at 25 instead of 50 time steps an input cycle | no CPU saved (50.2 s against 44.5 s), because the truncation-error control sets the step | `edge_check` at tt and 1.6 GHz |
| lock run's held segments cut from 15 and 12 ring cycles to 10 and 9 | at most 8% of the run's CPU saved, the detector slope moved by 2.8% at tt and the half range by 1% at ff | `LockRun` at tt and ff, 1.6 GHz |

The ISF estimate moves by 10 to 25% with the number and size of the kicks, so the noise estimate keeps 24 kicks of 0.5 fC, with the second run at 1.5 fC where the shifts are not clear of the fit residual (both input frequencies at ss).

## Where it stands

With the cuts above the bench took 456, 455 and 556 s at tt, ss and ff (`signoff sim signoff/alnyx.toml model --corner <corner>` on the re-sized pump, run two at a time beside other jobs), so it still misses its 400 s at every corner. A last run at tt on the committed code, with less load beside it, took 417 s and gave the same figures. On this machine the CPU of the same deck changed by up to 35% between runs with the load of other jobs (the noise estimate at tt and 1.6 GHz took 56.5 s in one run and 76.6 s in the next), so the figure is uncertain by about that much. The largest parts left are the two noise estimates (about 130 s, 200 s at ss with the second ISF runs), the two lock runs (about 100 s), the survey and detail runs (about 100 s) and the asymmetry check (about 45 s). Each is one transient of the ring with its receiver and loaded buffers, whose step is set by the truncation-error control, so only a shorter run or fewer devices would cut them, and every shortening tried moved a fitted figure.

## Shorter band steps

Shorter free-run steps were tried at tt with `free_runs` alone, outside the bench, on the cells of this bench's run at tt. With 14 ns a step in place of 22 ns (and 14 ns for the first), the survey took 36.7 s instead of 64.6 s and every band at 0.8 V agreed within 0.09%. The detail runs took 37.7 s instead of 66.3 s, but band 4 read 346.56 MHz at 0.85 V against 348.2 MHz, band 6 read 197.87 MHz at 0.95 V against 196.8 MHz, and band 6 at 1.0 V gave no frequency. Errors of 0.5% are larger than the 0.3% starts of the loop bench, because the replica bias is still settling after a VCTRL step, so the 22 ns steps were kept for both runs.
