# Rest state of the undriven receiver

## Design

With no forwarded clock the receiver's gain of about 250 would rest its output at its own random offset, where the presence divider's balanced CML latches can run by themselves. A pull-up resistor (XROS, sky130_fd_pr__res_xhigh_po_0p35, l=505) from VDD to the INN gate raises GN above GP. Its current is the load drop of the output stage (VDD less VCM, about 0.5 V at every corner) over a resistor of the same material as the gate bias resistor XRBN, so the offset is a resistor ratio times a stable voltage. The undriven receiver then rests OUTN above OUTP.

A sink from NBIAS on GN was tried first. Its current fell from 173 to 124 nA and XRBN fell from 86 to 69 kohm between ff at -40 C and ss at 125 C, so the offset moved from 15.0 to 8.5 mV (scratch operating points of the receiver alone). The pull-up's current rises as XRBN falls, so their product holds.

Because VCM carries the pull-up's current through its 50 kohm replica, VCM rises by about half the offset (6 to 7 mV). That moves the dummy injectors' bias by the same amount.

## Results

The figures below come from `signoff sim signoff/alnyx.toml tb_rx_rest` on the schematic. The offset is V(GN) less V(GP) at the operating point, and the rest level is V(OUTN) less V(OUTP).

| Corner | Offset (mV) | Rest level (mV) |
|---|---|---|
| tt | 12.7 | 566 |
| ss | 14.9 | 764 |
| ff | 10.9 | 474 |
| tt, 10 mismatch samples | 12.2 to 13.3 | 104 to 808 |

In every mismatch sample the output rests on the same side, but in two samples (3 and 10) it lies only 110 and 104 mV from balance, against the 300 mV row (rx_rest) that holds the divider's clock pair fully steered. The input pair's mismatch in those samples is about 10 mV against the offset, so four sigma of the receiver's input-referred mismatch is well above the 10 to 15 mV that the offset may take without moving the input crossings by more than the trim covers.

## Attempts

| Pull-up length (um) | Offset at tt (mV) | Lowest rest level of 10 samples (mV) |
|---|---|---|
| 560 | 11.7 | 50 (samples 3 and 10 at 50 and 51) |
| 440 | 14.9 | 183 (samples 3 and 10 at 198 and 183) |
| 470 | 13.7 | 144, with 16.0 mV at ss, above the window |
| 505 | 12.7 | 104, kept because ss and ff stay within 10 to 15 mV |

The next step is a larger input pair or a trimmed offset, which changes the receiver's swing and delay and therefore the lock range, so it was not tried here. The row stays pending.
