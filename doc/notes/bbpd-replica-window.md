# bbpd: inverter replica too slow for a 1.6 GHz DIN

## What failed

The first bbpd followed the blend node with a clock inverter that clocked the StrongARM, and passed DIN through a replica blend and a replica inverter into the comparator's data input. The sampler never changed its decision while the DIN edge was swept from 150 ps after to 60 ps before the blend midpoint. The replica inverter output reached only 1.1 V and stayed above the reference for about 100 ps of each DIN period.

## Cause

For the blended edge to sit midway between CKA and CKB, the blend node must still be above the inverter threshold when CKB arrives. The replica, which sees both legs switch at once, then crosses that threshold no earlier than a quarter DIN period (156 ps) after its own DIN edge. It must also be back at VDD before the next DIN edge, so its output pulse is short and never reaches full swing. The clock inverter, driven by the same slow node, gave a 100 ps CLK edge, and the comparator could not decide inside the pulse.

## Fix

Both inverters were removed. The StrongARM now compares the blend node with the replica node directly and is clocked by CKB. After the CKB edge both nodes follow the same decay, so they are equal exactly when DIN rises at the blend midpoint, and neither the comparator delay nor its clock slope enters the offset.

The comparator must commit before DIN falls and the replica is restored, about 170 ps after CKB at the threshold. A variant with half the leg resistance and 0.3 um input devices, tried for a lower random offset, never decided high because the slower comparator was overtaken by the restore. Keep the input pair at 2/0.15 um and the tail at 3 um if you resize the cell.

The restore also limits how far DIN may lead. Q is high only while the DIN edge leads the blend midpoint by up to about 170 ps at tt, and it reads low for larger leads.

## Run that showed it

A DIN ramp deck in the bbpd run folder at tt, with the block subcircuit of that time. The late variant failed on the same deck at tt.
