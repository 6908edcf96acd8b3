# charge_pump: follower offset at the top of the VCTRL range

Every window moves A or B, with the source node behind it, from DUM to VCTRL. About 5 fF moves, so each millivolt between DUM and VCTRL costs 5 aC, or 1 uV on the filter, in every packet and in both directions.

## What failed

The first follower was a five-transistor OTA in unity gain. A DC sweep of VCTRL from 0.5 V to 1.4 V with the window closed gave DUM - VCTRL from +1.4 mV at 0.6 V to -5.4 mV at 1.3 V at tt, and -5.3 mV at ss. At 1.3 V that is about -5 uV per packet, near 15% of a code-1 packet.

## Cause

The pfet_01v8 diode load sits about 1.0 V below VDD even in weak inversion, so its node stays near 0.8 V. At VCTRL 1.3 V the input device on the diode side then has only about 0.2 V across it, while its partner sees 0.65 V. The drain mismatch and the low gain there set the error. A longer input pair and a three times larger tail did not change it.

## Fix

The follower has a second stage. The pair drives a PMOS common source of twice the load width at twice the load current, so the output of the first stage sits at the diode voltage and both input devices see the same drain voltage. A 53 fF MIM capacitor compensates it into the 102 fF on DUM. DUM - VCTRL is now -0.2 to -0.6 mV from 0.6 V to 1.3 V at tt and at most -0.9 mV at ss. The input devices are kept at W = 2 um, L = 1 um, so that the window steps on DUM couple little charge back into VCTRL through their gates.

## Run that showed it

The DC sweep above at tt and ss, run with plain ngspice outside the project tree.
