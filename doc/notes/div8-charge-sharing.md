# div8: charge sharing on the floating stage outputs

The divider is a ripple of three TSPC toggle stages. Each stage output (q1, q2, q3) is driven only while its clock is high and floats while the clock is low.

## What failed

In the first version every output stack had the usual order, with the data NMOS (gate on the precharged node dyn) next to q and the clocked NMOS next to ground. At ss (1.71 V, 125 C) and 300 MHz, q3 fell from 1.71 V to 1.52 V halfway through its high half, and q1 and q2 lost 56 mV and 72 mV. The divider still counted correctly, but the margin of the DIV inverter and the WIN decoder shrank with every added picofarad of wire.

The loss was found with a scratch deck built from `benches/tb_div8.sp` at ss, clocked at 300 MHz with 200 ps edges, which reads each q 0.3 ns before its falling edge.

## Cause

When the clock falls, the precharge raises dyn and turns the data NMOS on. That connects the floating q to the node between the two NMOS, which the previous evaluation had left at ground. The node charged to about 1.0 V from q. A longer precharge device (L = 0.3 um) left the loss unchanged, so the clock-overlap race was not the cause.

## Fix

The two NMOS of each output stack are swapped, and the clocked device now sits next to q. While the clock is low it is off and isolates q from the stack node. In the same deck q3 now holds its high level, apart from clock feedthrough of up to 0.18 V beyond the rails. `tb_div8` passes at tt, ss and ff after the change. The long precharge devices were kept in stages 2 and 3, because their clocks (q1, q2) have slower edges than CLK.
