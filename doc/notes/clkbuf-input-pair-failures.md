# clkbuf: failures of the input-pair buffer

## Power row missed with a three-current pull-down branch

The first buffer that met the delay slope at every corner on the ripple deck (120 uA tail, XP4 at three branch currents into XN3) drew 1.02 mW in `tb_clkbuf` at tt, and the power bench read 10.95 mW against 10 (`signoff sim signoff/alnyx.toml power --corner tt`, schematic). Split supplies on a scratch copy showed 282 uA of the 585 uA in the mirrors, because XP4 carried three times the conducting side's current for half of every cycle. XP4 was cut to one branch current, with XN3 at W=0.5 and XN4 at W=2.25 to keep the pull-down gain at 4.5. The buffer then drew 0.85 mW, and the power bench read 9.46 mW with the replica on the same cell and 9.04 mW with the replica on its own cell.

## Receiver replica stopped toggling

The replica on the receiver output (`Xrep`) is the same cell as the phase buffers. With the input-pair buffer its TAP swung only 0.35 V at 1.6 GHz and 150 mV (`tb_clkbuf` at tt), because the diode loads and the two mirrors are too slow for that edge. The presence samplers take the replica as data, and the model bench fits the presence phase from it, so that bench would have stopped. The replica now has its own cell, repbuf, which is the former AC-coupled buffer at the replica's coupling (53 fF) and bias (81 kohm). `tb_clkbuf` gives it a 1.84 V swing, a 625 ps period and 385 ps of delay to TAP at tt, as before.

## Model bench read a node that is gone

The model bench's noise estimate took the buffer's noise and edge slope at `xph0.sense_p`, the output of the former sensing inverter, and stopped with "no such vector" (`signoff sim signoff/alnyx.toml model --corner tt`). It now takes them at `xph0.b`, the load of the INP-side pair device, which is the input pair's output at the balanced point.

## Least swing in tb_clkbuf

The least-swing case of `tb_clkbuf` (0.5 V at 300 MHz with its top at VDD, so a common mode of 1.55 V) does not toggle the input-pair buffer at tt or ff, and at ss it toggles with 1055 ps of delay and 17% duty. The idle device's source then sits near the diode's level of about 0.9 V, which the 1.3 V low level of the input turns on. The case stays in the testbench as a listed miss. The ring itself never runs that high. Its low level is VCTRL, at most 1.1 V, and in the ring bench's survey and hold runs at every corner PH0 toggled wherever stage 1 oscillated (scratch check of the bench's waveforms, commit 0e86cbc). In a variant with 2 um diodes the standard-threshold pair cut the least-swing delay from 886 to 644 ps against the low-threshold pair, but 2 um diodes raised the delay slope at ss to -243 ps/V, so the adopted buffer keeps 1 um diodes and misses this case.

## Stage-delay detector out of its trim range

With the input-pair buffers the model bench at tt (`signoff sim signoff/alnyx.toml model --corner tt`, schematic) fits the ring's lag at the tracking sampler's inputs as -30.6 ps at 1.6 GHz, against +3.45 ps with the former buffer (CI run of commit bc94d3f). The flop's trim covers 256 steps of 0.188 ps, so the sampler does not flip anywhere in the trim range, calibration fails at 1.2 and 1.6 GHz, and the bench gives no tracking figures. The detector compares PH0 with the blend of PH7 and PH1 at their TAP outputs, and the new buffer's edges differ from the former ones in shape and duty (41% against 51% in `tb_clkbuf`). This is not fixed in the buffer. The injection-phase detector of the architecture takes its data from the ring nodes and its clock from the receiver, with no phase buffer in its path, so the model, sampler and loop benches must be rerun once it replaces the stage-delay detector.
