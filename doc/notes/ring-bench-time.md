# Ring bench time

## What failed

In the last CI run before this change the ring bench took 1010 s of CPU at tt, 752 s at ss and 1405 s at ff, against its share of 300 s a corner. It ran every band at eleven VCTRL levels from 0.60 to 1.10 V, each a 30 ns free-running transient, then 16 more 30 ns runs for band_hold and a 350 ns ripple run.

## Cause

The deck is the ring with its receiver, bias and eight loaded phase buffers, and it costs about 0.3 s of CPU a simulated nanosecond at tt and 0.42 s at ff. The truncation-error control sets the time step, so a larger maximum step saves nothing (20, 35 and 50 ps gave 52, 52 and 56 s for the same five runs at tt). Only fewer or shorter runs help. Most of the 30 ns of each run was spent after the frequency had settled, and no row reads the seven inner VCTRL levels.

## Fix

| part | runs |
| --- | --- |
| survey | every band at VCTRL 0.60, 0.85 and 1.10 V for 11 ns, measured from 4 ns on |
| long reruns | the survey points that need it, measured from 6 ns on until two and a half periods of the kick's estimate have passed, at most 24 ns |
| fine run | one 20 ns run at the survey's estimate for 400 MHz, measured from 10 ns on, then one secant step |
| ripple run | 40 ns without ripple, then two ripple cycles |
| hold runs | once for each band chosen and at each temperature extreme, the fast end at 1.71 V for 20 ns measured from 10 ns on, the slow end at 1.89 V for 14 ns measured from 6 ns on |

The frequency is taken at stage 1's differential crossings, because they settle about three times faster than PH0, whose buffer is still biasing itself after the kick. A point counts only if PH0 also toggles in the window. The slowest settling found was in band 2 at ss and VCTRL 0.60 V. There the mean frequency at stage 1 lay 0.74% above its final value over the survey window, 0.28% over the window of the slow ends and 0.09% over the fine window at -40 C and 1.71 V, and 0.56%, 0.34% and 0.13% at 125 C. At -40 C PH0 read 0.21% over the fine window. The survey's figures need about 1%, and band_hold, which comes from the fine window, reads up to 0.13% of margin high.

A point with fewer than two crossings in its window runs slower than 2 / (window length), and that bound is kept instead of a value. A survey point is rerun for the long window if it lies at 0.60 or 0.85 V, if it is the slow end of band 7 (which sets input_range_low), or if it is the slow end of the band that runs nearest above 300 MHz, or nearest above 400 MHz, at 0.85 V, because that band may reach the target just below mid-range and the choice of band must see it. Any other slow end keeps its bound of 286 MHz from the survey. The coverage and overlap figures then take the bound as the band's low end, which can only raise input_range_low and lower band_overlap, so both err on the safe side. With the bound below 290 MHz an overlap that touches 300 to 400 MHz cannot fall under 3% because of it.

The hold runs drop the fast end at 1.89 V and the slow end at 1.71 V, because the ring runs on VDD minus VCTRL and is slowest at the low supply and fastest at the high one. A slow end below its 250 MHz bound counts at the bound, which gives at least 16.7% of margin for 300 MHz and can only shrink the figure. Slow rings settle within a period or two (0.02% over 5 to 12 ns at ff, band 7, 125 C, 1.89 V), so the slow end needs no longer wait. The band bits of each hold run sit at that run's supply, as the logic drives them.

The ripple run still lets the ring run before the ripple starts, for 40 ns instead of 50 ns, because its frequency drifts slowly after the kick. It fits two ripple cycles instead of three. On the same tt waveform the two-cycle fit from 50 to 250 ns gave 18.09 MHz/V against 17.84 MHz/V for three cycles, and windows of two cycles starting between 50 and 150 ns gave 17.4 to 18.1 MHz/V.

The gain at each band's centre is now the slope of the parabola through the three points, or the chord from 0.60 to 0.85 V where the slow end is only bounded. At tt in band 3 that chord slope read 881 MHz/V against 857 MHz/V from points 50 mV either side of 0.85 V.

## Result

The runs below are `signoff sim signoff/alnyx.toml ring --corner tt|ss|ff` on the schematic, made on this machine while other benches ran beside them, which raises the CPU figures by up to about a quarter (the same ff bench took 253 s on a quieter machine).

| corner | survey and reruns | fine and ripple runs | hold runs | total CPU | before |
| --- | --- | --- | --- | --- | --- |
| tt | 105 s | 89 s | 45 s | 239 s | 1010 s |
| ss | 96 s | 68 s | 37 s | 200 s | 752 s |
| ff | 137 s | 94 s | 28 s | 259 s | 1405 s |

| figure | tt | ss | ff | before (tt / ss / ff) |
| --- | --- | --- | --- | --- |
| input_range_low | 0.44 GHz | 0.44 GHz | 0.74 GHz | 0.62 / 0.70 / 0.83 GHz |
| input_range_high | 4.54 GHz | 3.36 GHz | 6.47 GHz | 4.53 / 3.35 / 6.47 GHz |
| band_overlap | 55.4% | 24.8% | 89.1% | 67 / 43 / 95% |
| band_hold | 10.2% | 5.8% | 3.9% | 10.2 / 5.8 / 3.9% |
| ring_supply | 18.5 MHz/V | 15.1 MHz/V | 14.7 MHz/V | 18.0 / 15.7 / 14.7 MHz/V |
| at PH0 | 33.7 MHz/V | 27.9 MHz/V | 28.2 MHz/V | 33 / 28 / 28 MHz/V |

input_range_low at tt and ss is now the 111 MHz bound of band 7 at 1.10 V, below which that band still runs or stops. The old bench could not measure under 133 MHz and took the lowest point it could measure. band_overlap is lower because a band's slow end under 286 MHz now counts at that bound, so it is a lower bound of the overlap. The ripple figures in this table still hold the band bits at a fixed level, as the old bench did. The ripple run now drives the set bits from the rippling supply, and its figures with that change are in the note on the ring's supply sensitivity. The ripple run is at the same band and within 1 mV of the same VCTRL as before at every corner (band 3 at 0.8666 V, band 2 at 0.7923 V, band 7 at 0.8368 V).
