# cml_rx: limiting lost behind the output pole

## What failed

The first receiver had two stages: a gain stage (100 to 140 uA) and a limiting stage (120 to 160 uA) whose
resistor loads set the 1.3 V output common mode. The output amplitude at 1.6 GHz still grew by 1.28x to 1.34x
from 200 to 800 mVpp, against a target of 1.3x that must also hold at the slow corner.

## Cause

The output pole (about 8 kohm against 40 fF) sits near 0.5 GHz, so at 1.6 GHz the output amplitude follows the
fundamental of the steered current, not its peak. A square current carries 4/pi times the fundamental of a rounded
one with the same peak, so the limiting stage must already steer a square current at 200 mVpp. It did not, because
its drive doubled between the two input levels (about 0.5 Vpp and 1.2 Vpp differential at the gain stage output).
The gain stage was far below its own ceiling at 200 mVpp. Lowering its load to cut that ceiling did not help,
because its gain at 1.6 GHz fell with it and 200 mVpp then reached only 0.4 Vpp. The larger drive also bounced the
limiting stage's tail node at twice the input frequency, which added common-mode ripple to the single-ended
amplitude.

## Fix

A third stage provides the missing gain. The second gain stage is small (W = 6 um, 60 uA, 8.3 kohm), so its pole
near 0.9 GHz caps its output at 1.6 GHz near 0.6 Vpp differential, and 200 mVpp already brings it to 0.47 Vpp. The
drive of the limiting stage now grows by only 1.24x between the two levels. The limit ratio at 1.6 GHz is 1.09 at
tt and 1.12 at ss.

## Run that showed it

You can see the failure in tb_cml_rx at tt, run with plain ngspice from the scratch folder on the two-stage netlist
(limit_ratio = 1.34, then 1.28 with neutralization and 1.32 with the lower gain-stage load). The three-stage result
comes from `signoff sim signoff/alnyx.toml tb_cml_rx --corner tt` and `--corner ss`.
