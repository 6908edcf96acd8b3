# charge_pump: default charge tolerance hides packet errors

## What failed

At ff with VCTRL forced at 0.7 V, a transient with a 0.1 ns maximum step and the default options gave code-1 packets of +75.8 uV and -12.5 uV. The same deck with 5 ps steps gave +44.7 uV and -45.6 uV.

## Cause

The default charge tolerance of ngspice (chgtol = 1e-14 C) is fifty times a packet of 0.19 fC. The truncation-error control therefore accepts steps that lose a large share of a packet at each window edge, and the error changes with corner and step size.

## Fix

Set `.options chgtol=1e-19` in every deck that measures the pump, including the closed loop. With it the 0.1 ns deck gives +45.1 uV and -45.4 uV, and chgtol = 1e-20 with 20 ps steps agrees within 0.05 uV. tb_charge_pump sets it and runs in under a minute at each corner.

## Run that showed it

The forced-VCTRL transient at ff, run with plain ngspice outside the project tree.
