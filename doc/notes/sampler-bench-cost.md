# Sampler bench: CPU time

The sampler bench must show the untrimmed offset, the offset after centring, the drift after centring at both ends of the temperature range, the trim step and range, and where each presence sample crosses an input edge, at both input ends and every corner. CI allows it 480 s of CPU a corner for both input ends together. It does not meet that, and it cannot while the lock edges and the drift come from held plateaus (see the last section).

## Where the time goes

The table gives CPU seconds and simulated nanoseconds of each step, from `signoff sim signoff/alnyx.toml sampler --corner tt`, `--corner ss` (commit a6d49b6) and `--corner ff` (commit 1cb14cc), all on the schematic. The two commits differ only in the figure `ring_lag_slope_ps_per_pct`, which a6d49b6 printed wrongly at tt and ss (it gave the drift runs' VCTRL slope in V/K). The lag slopes themselves, from the bench's trim step lines, were -1.11 and -1.28 ps/% at tt (1.6 and 1.2 GHz), -1.66 and -1.29 at ss, and -1.95 at ff and 1.6 GHz. The two input ends of a corner run side by side, one simulation each.

| Step | tt, 1.6 GHz | tt, 1.2 GHz | ss, 1.6 GHz | ss, 1.2 GHz | ff, 1.6 GHz | ff, 1.2 GHz |
|---|---|---|---|---|---|---|
| band search, 8 plateaus of 3 ring cycles | 38 s, 77 ns | 52 s, 97 ns | 24 s, 77 ns | 28 s, 97 ns | 43 s, 77 ns | 51 s, 97 ns |
| free-running curve | 35 s, 76 ns | 41 s, 97 ns | 47 s, 152 ns | 29 s, 97 ns | 34 s, 76 ns | 89 s, 194 ns |
| lock-edge surveys, TAP0 lag read on the way | 100 s, 244 ns | 133 s, 315 ns | 80 s, 244 ns | 90 s, 315 ns | 127 s, 244 ns | 142 s, 315 ns |
| refining rounds, three points an edge | 163 s, 332 ns | 194 s, 438 ns | 110 s, 332 ns | 119 s, 438 ns | 157 s, 332 ns | 194 s, 438 ns |
| presence flops on 5 plateaus | 95 s, 100 ns | 101 s, 129 ns | 60 s, 100 ns | 67 s, 129 ns | 91 s, 100 ns | 124 s, 129 ns |
| flop ramps at codes 0, 128 and 255 | 34 s | 31 s | 23 s | 28 s | 30 s | 35 s |
| centring | 115 s, 2 runs | 174 s, 3 runs | 71 s, 2 runs | 129 s, 3 runs | 259 s, 4 runs | none, no trim curve |
| drift at -40 C | 178 s, 320 ns | 186 s, 367 ns | 102 s, 291 ns | 121 s, 374 ns | | |
| drift at 125 C | 133 s, 320 ns | 181 s, 412 ns | | | 182 s, 396 ns |  |
| total | 890 s | 1092 s | 519 s | 610 s | 922 s | 635 s |
| corner, both input ends | 1982 s | | 1128 s | | 1557 s | |

The last CI run (commit a9a8301) took 956 and 1167 s at tt (1.6 and 1.2 GHz), 572 and 757 s at ss and 911 and 667 s at ff, 2123, 1329 and 1578 s a corner and 5030 s in all. These runs took 1982, 1128 and 1557 s a corner, 4667 s in all, which is 7% less than the CI run. The two were made under different loads, so that comparison is rough. At ff and 1.6 GHz the centring needed four runs, which cost what the other cuts saved there.

The seconds depend on the load of the machine, and these runs shared it with five or six other simulations. A free-running staircase of 76 ns at tt and 1.6 GHz (band 3, five plateaus from 0.82 to 0.90 V) took 26.6 s run alone on an idle machine, and the bench's own staircases of the same length took 35 to 38 s during these runs, so the seconds above run about 35% high. Scaled to an idle machine the bench would take about 1450 s at tt, 830 s at ss and 1140 s at ff. The simulated nanoseconds do not depend on the load. A nanosecond with the three presence flops in the deck costs about 2.3 times one with no sampling flop.

## What was cut and what it costs

- The low survey holds seven points, out to 8.4% of detune, so a low edge between 6.0 and 8.4% needs no second survey run. Where the edge lies inside 6%, one or two plateaus beyond it are held for nothing.
- The first centring run holds seven plateaus 0.4% apart, so a guess whose flip lies up to 1.2% from the centre still flips among them and needs no wide run. The flop curve's guess was 2 to 12 codes off. The first run held the flip at every corner but ff and 1.6 GHz, where the guess (code 94) flipped about 1.25% from the centre, just beyond the seventh plateau, and a wide run was needed.
- At each drift temperature the free-running staircase starts where the VCTRL is expected, 0.9 mV/K from the corner's, and at tt the second temperature uses the slope that the first one measured. One staircase then brackets the target where it lies within 15 mV of that guess. The slopes measured were 0.77 to 0.91 mV/K at tt, 1.00 to 1.07 mV/K at ss and 0.39 mV/K at ff, so one staircase sufficed at both tt temperatures, and two were needed at ss and ff. This costs no accuracy.
- At a drift temperature the low side is surveyed first. Where every locked point from the low edge to -1.2% reads the level that the sampler has above its settling point, the settling point lies beyond the low edge and the high side is not surveyed. The bench then prints no high edge at that temperature. This relies on the ring's lag falling steadily above -1.2%. It does so between the measured points at every corner's own temperature and at every drift temperature where the high side was surveyed, but a hump narrower than the 1.2% spacing would go unseen, as it would in a full survey.
- The fine flop ramps span 3 ps either side of the coarse flip instead of 5 ps. The coarse ramp steps 4 ps, so its flip lies within 2 ps of the fine one, and a fine ramp that misses the flip stops the bench.

These steps are unchanged: the band search counts two periods a band, the free-running curve has five points 15 mV apart, every run acquires for four ring cycles after its 10 ns start, the surveys step 1.2%, and one refining round of three points 0.3% apart brackets each edge, so the centre is known to 0.15% of detune. The drift figure is the largest offset over the ends of the 1.2% brackets, which overstates it by up to about 15 input degrees but never understates it.

The bench now prints the resolution beside each figure that has one: the edge brackets and the centre's (0.15%), the centred offset's (the flip to half the spacing of the run that held it, plus the centre, 1.2 to 3.6 input degrees), and the presence crossings' (0.2 of the half width).

## Figures against the last CI run

Every figure that the rows use came out as in the last CI run, within its resolution. Each cell gives the last CI run first and these runs second. Offsets are in input degrees.

| Figure | tt, 1.6 GHz | tt, 1.2 GHz | ss, 1.6 GHz | ss, 1.2 GHz | ff, 1.6 GHz | ff, 1.2 GHz |
|---|---|---|---|---|---|---|
| untrimmed offset | 20.5, 20.5 | 10.1, 10.1 | 20.6, 20.6 | 31.7, 32.0 | 183, 188 (beyond the low edge) | none, none |
| centred offset (code) | 0.22 (154), 0.22 (155) | 0.18 (142), 0.18 (142) | 0.0 (147), 0.0 (147) | 0.34 (171), 0.34 (171) | 1.42 (106), 1.42 (106) | none, none |
| resolution of the centred offset, these runs | 1.7 | 1.5 | 2.2 | 1.2 | 3.6 | |
| drift at -40 C | -9.5 (at most 19.0), -9.5 (at most 19.1) | beyond the lock range, both | beyond the low edge, both | beyond the low edge, both | own temperature | no code |
| drift at 125 C | no settling point, both | no settling point, both | own temperature | own temperature | beyond the low edge, both | no code |
| trim step | 1.47, 1.47 | 1.44, 1.44 | 1.26, 1.26 | 1.21, 1.21 | 1.76, 1.76 | none, none |

The presence crossings are those of the note on presence samples at every corner and input end, each to 0.2 of the half width.

Three figures moved. At tt and 1.6 GHz centring chose code 155 instead of 154, and both flip 0.22 degrees from the centre, which is within one trim step (1.47 degrees). At ss and 1.2 GHz the untrimmed offset moved by 0.3 degrees, which is 0.06 ps of the mid code's flip and well inside the fine flop ramp's 0.25 ps step, so it comes from the shorter fine ramp. At ff and 1.6 GHz the untrimmed settling point lies beyond the low edge on the straight-line fit of the lag, where 5 degrees is 0.5 ps of that flip, and the figure has no meaning beyond the edge. The high edge at a drift temperature is no longer printed where the low side already puts the settling point beyond the low edge, which happened at -40 C at ss and at tt and 1.2 GHz, and at 125 C at ff and 1.6 GHz.

## Why the budget is not met

A held plateau tells lock from a slow slip near a lock edge only after several injection time constants, because a ring just beyond the edge passes the phase bottleneck in a time that grows as one over the square root of the excess detune. A plateau of 14 ring cycles resolves about 0.1% at tt, and a round of three such points brackets an edge to 0.3%. A slow ramp across an edge costs more. The slip lags the edge by a delay that falls only as the two-thirds power of the ramp rate, so a ramp that keeps that lag under 0.15% at tt and 1.6 GHz moves about 0.007% a ring cycle and takes some 180 ring cycles to cross a 1.2% survey bracket, against 60 for the round.

Each input end therefore spends 576 to 753 ns on the two edges at the corner's temperature, about 200 to 260 s on an idle machine before anything else. Each drift temperature needs both edges again to 1.2% and the flip, 290 to 410 ns with the tracking flop, or about 75 to 135 s. The tt corner has two drift temperatures, and ss and ff one each. On an idle machine the bench needs about 650 to 800 s an input end at tt and 380 to 670 s at ss and ff, against the 240 s that each input end may take.

## What would close it

Any of these would need a decision, since each drops or weakens something that a row now shows:

- a CI budget for this bench of about 1500 s at tt and 1200 s at ss and ff, with the full bench kept,
- a drift run that stops at the first temperature with no settling point, since the row fails either way, which saves about 150 s an input end at tt while the row fails and nothing once it passes,
- edges taken from a fitted phase model of the injection-locked ring on a few locked plateaus, as the model bench does, which the design notes do not accept as the reference for the lock edges.
