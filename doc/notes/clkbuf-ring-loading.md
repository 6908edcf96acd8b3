# Buffer bias network loading the ring nodes

## What failed

With the eight phase buffers on its nodes, the ring ran at about 1.1 GHz in band 0 at VCTRL 0.85 V, with a swing of only 0.43 V, while the ring's own testbench, with 20 fF on each node, gave 571 MHz and a 0.95 V swing. The ring bench's band curves were not monotonic in VCTRL. This was seen on a 120 ns scratch run of the ring bench deck at tt, band 0.

## Cause

Each buffer input is an inverter biased at its trip point by a resistor from its output to its gate, with a 53 fF coupling capacitor from the ring node. Seen through the coupling capacitor, the feedback resistor divided by the inverter's gain (81 kohm over about 6) is a shunt of about 18 kohm on a node whose own load impedance is a few kohm. It squeezed the swing, and a smaller swing made the ring faster. The cause was separated by three scratch runs at tt: the same deck with the buffers replaced by capacitors ran at 348 MHz with full swing, a plain 13 kohm RC load gave 583 MHz with the small swing, and the buffers with a feedback resistor ten times larger gave 359 MHz with full swing. Removing the buffer's cross-coupled pair changed nothing.

## Fix

The phase buffers now couple through 11 fF (2.2 um square) and bias through 330 kohm. The high-pass corner stays above 30 MHz, because the gate capacitance adds to the coupling capacitor, and the shunt seen by the ring rises to about 80 kohm. The ring then ran at 567 MHz in band 0 at 0.85 V with a 0.78 V swing, and the buffer kept 376 ps of delay and 51% duty at tt (`tb_clkbuf`). The receiver's replica keeps 53 fF and 81 kohm as instance parameters, because its 150 mV input needs the coupling and its source impedance is low.
