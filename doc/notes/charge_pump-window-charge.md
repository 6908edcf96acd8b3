# charge_pump: window switches inject more charge than a packet

The pump steers the up current through node A and the down current through node B. During the window each node is switched to VCTRL, and outside it to DUM, which the follower holds at VCTRL. A code-1 packet is 75 nA for 2.5 ns, about 0.19 fC or 38 uV on the 5 pF filter.

## What failed

In the first version each path had one switch to VCTRL and one to DUM, driven by WINGB and by WING one inverter later. With VCTRL forced at 0.7 V at tt, code 1 and 20 ps steps, the up packet was 59.3 uV and the down packet -21.8 uV, so about 18 uV was added to every packet whatever the decision. At 1.0 V the two packets agreed within 3%.

## Cause

A minimum switch holds about 0.3 fC of channel charge at 0.6 V overdrive, more than a packet. At 0.7 V only the NMOS switch of the down path is strongly on. Its dummy opened before it closed, so B was floating at turn-on and the whole channel charge came from VCTRL. At turn-off the dummy was already closing and part of the charge went to DUM instead of back to VCTRL.

## Fix

Each dummy switch now equals its VCTRL switch and is off for the whole time the VCTRL switch is on. The NMOS dummy takes WD = NOT(WIN and HOLDB or WING) and the PMOS dummy its inverse WDB, while the VCTRL switches take WING and WINGD, which come one and two gates later and end before WD rises. The charge that a dummy leaves on the floating node when it turns off then pays for the channel of the VCTRL switch. Each path keeps a single device type, because two attempts that put an NMOS and a PMOS switch on one shared node moved the error to about -20 uV and to +8 to +13 uV per window, depending on which half switched last.

With the fix, tb_charge_pump gives these mismatches (up minus down over their mean):

| VCTRL | tt | ss | ff |
|---|---|---|---|
| 0.7 V | -2.3% | -4.0% | +0.5% |
| 1.0 V | -3.7% | -3.0% | -3.3% |
| 1.3 V | -6.5% | -5.7% | -8.6% |

## Run that showed it

A forced-VCTRL transient at tt with the first steering (the same measurement as the packet figures of tb_charge_pump), run with plain ngspice outside the project tree.
