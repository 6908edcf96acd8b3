# cml_rx: trapezoid sources start the coupling capacitors off balance

## What failed

A variant of tb_cml_rx with PULSE sources (60 ps edges) reported limit_ratio = 1.86 and vcm_error_mv = -356 at tt,
and the output mean sat at 1.66 V instead of 1.30 V.

## Cause

ngspice computes the operating point with every PULSE source at its first level, so the two pads start 200 mV or
800 mV apart. The 0.4 pF coupling capacitors charge to that difference, and the 100 kohm gate bias resistors take
about 40 ns to discharge it. During a 13 ns run the receiver is therefore steered hard to one side. The same hazard
applies to every AC-coupled input and to the 100 ns VCM filter.

## Fix

Drive the pads with sources that start at the common mode. The bench uses SIN sources, which are also the harder
case for limiting. For fast edges, a shaped sine such as `V = 0.9 + A*tanh(3.5*sin(2*pi*f*time))/tanh(3.5)` starts
balanced and gives about 70 ps edges at 1.6 GHz. With it the limit ratio at tt is 1.06 at 1.6 GHz.

## Run that showed it

tb_cml_rx at tt with the PULSE variant, run with plain ngspice from the scratch folder.
