# Tracking sampler offset from the lock centre

The `sampler_offset` row holds the untrimmed offset of the tracking loop's settling point from the lock centre to 10 input degrees. It is not met. Each attempt is listed with the figure that it gave.

## Attempt 1: receiver replica path

The sampler was to sample the receiver output through a replica of the clock path. The buffer testbench (`tb_clkbuf` at tt, ss and ff) showed that the replica buffer, driven by the receiver's 1.6 GHz CML output, lags a phase buffer driven by a ring edge by 110, 48 and 197 ps. That is 63, 28 and 113 input degrees before any other error, and it moves by 86 degrees over the corners, beyond the trim. The scheme was dropped without a closed-loop run. The cause is in the note on the replica data path.

## Attempt 2: stage 1 against stage 2

The sampler compares PH0 with the midpoint of PH7 and PH1. On the transistor deck at tt and 1.6 GHz the sampler bench (`signoff sim signoff/alnyx.toml sampler --corner tt`, schematic) gave an offset of 31.3 degrees, the flip lying 1.1% of frequency from the centre. Scratch runs with the pump held located the cause. At the centre PH0 sits at 0.506 of the way from PH7 to PH1, and it moves by only about 0.005 (3 ps) for each 1% of detune, while the flop itself flips at 0.502. The injected stage is 8 ps slower than the next one at the centre, so the detector's gain is too low for a few picoseconds of natural asymmetry, and the trim step (about 9 ps at this tap spacing) is far coarser than the 1 ps that 10 degrees needs.

## Attempt 3: 8-bit trim and the 0.5 fF removed

The cell now carries the 8-bit current trim described in the note on the trim current, and the 0.5 fF that centred the offset at tt is gone. The flop on its own flips within 2 ps of the blend midpoint at the mid code (flop ramps of the sampler bench: +0.9 ps at tt, +0.6 ps at ss, +1.9 ps at ff, 1.6 GHz). The ring's own lag at the sampler inputs is not small, so the untrimmed settling point stays far from the centre. The sampler bench gave these untrimmed offsets, each from the bench's own log at that corner (schematic):

| Corner | 1.6 GHz | 1.2 GHz |
|---|---|---|
| tt | +54.0 deg | -35.7 deg |
| ss | +28.2 deg | +21.3 deg |
| ff | beyond the lock edge (ring lag -15 to -18 ps across the window) | |

TAP0 lags the TAP7/TAP1 midpoint by +6.3 ps at the lock centre at tt and 1.6 GHz and moves by about -2.4 ps for each 1% of detune, which matches the model bench's ring offset (+4.3 ps at the free-running point) and slope (2.4 ps/%). At ff and 1.6 GHz it lags by -16 to -17 ps and moves by only about -1.3 ps/%, so the untrimmed flop cannot flip inside the window. The trim reaches every one of these points (code 155 at tt, 148 at ss and 30 at ff, all at 1.6 GHz), so the centring step, not the untrimmed detector, carries the row.

## Figures from the rebuilt bench

The sampler bench now reads the ring's timing on the plateaus of its lock-edge search and takes as the settling point only a crossing where the lag falls with detune (the note on the ring's lag hump gives the reason), so the untrimmed figures moved. They are predictions from the flop's ramp at code 128 and the ring's lag, not an in-situ run (`signoff sim signoff/alnyx.toml sampler --corner tt`, `--corner ss`, `--corner ff`, schematic).

| Corner | 1.6 GHz | 1.2 GHz |
|---|---|---|
| tt | +27.4 deg | +10.2 deg |
| ss | +20.6 deg | +31.7 deg |
| ff | -183.0 deg, beyond the low edge | none, the flop does not respond to its trim at a 300 MHz clock |

None of these is a new attempt at the row, since the circuit did not change.

## Next

A detector with the gain of the receiver-based one and without its lag spread is needed: for example a receiver replica that passes the ring's own stage and buffer at the input rate, or a stage-delay comparison amplified by time-to-voltage integration over several ring cycles.
