# Rest state of the undriven receiver

## Design

With no forwarded clock the receiver's gain of about 250 would rest its output at its own random offset, where the presence divider's balanced CML latches can run by themselves. A pull-up resistor (XROS, sky130_fd_pr__res_xhigh_po_0p35, l=505) from VDD to the INN gate raises GN above GP. Its current is the load drop of the output stage (VDD less VCM, about 0.5 V at every corner) over a resistor of the same material as the gate bias resistor XRBN, so the offset is a resistor ratio times a stable voltage. The undriven receiver then rests OUTN above OUTP.

A sink from NBIAS on GN was tried first. Its current fell from 173 to 124 nA and XRBN fell from 86 to 69 kohm between ff at -40 C and ss at 125 C, so the offset moved from 15.0 to 8.5 mV (scratch operating points of the receiver alone). The pull-up's current rises as XRBN falls, so their product holds.

Because VCM carries the pull-up's current through its 50 kohm replica, VCM rises by about half the offset (6 to 7 mV). That moves the dummy injectors' bias by the same amount.

## Results

The figures below come from `signoff sim signoff/alnyx.toml tb_rx_rest --corner C` on the schematic, which runs the 10 mismatch samples at each corner asked for. The offset is V(GN) less V(GP) at the operating point, and the rest level is V(OUTN) less V(OUTP). The rx_rest row is judged at tt.

| Corner | Offset (mV) | Rest level, 10 samples (mV) |
|---|---|---|
| tt | 12.1 to 13.5 | 116 to 812 |
| ff | 10.2 to 11.6 | 18 to 707 |

In every sample at tt the output rests on the same side, but in two samples (3 and 10) it lies only 116 and 119 mV from balance, against the 300 mV of the row that holds the divider's clock pair fully steered. At ff, where the offset sits at the low end of its window, sample 3 rests 18 mV from balance. The first stage's pair (XM1, XM2, 12/0.15 um) sets most of the input-referred mismatch, because the second stage's pair is divided by the first stage's gain of about 5, and in those samples it takes nearly the whole offset.

## Bandwidth at ss

The offset is amplified at the full DC gain, while a 1.6 GHz input sees the stages' reduced gain. `signoff sim signoff/alnyx.toml tb_cml_rx` at 200 mVpp gives the figures below (schematic). At ss the output's mean lies as far from VCM as its amplitude, so the output only just crosses, and any loss of bandwidth in the receiver removes the crossings there.

| Receiver | Corner | Delay (ps) | Amplitude at 1.6 GHz (mV) | Output mean less VCM (mV) |
|---|---|---|---|---|
| 12/0.15 um pair, 0.4 pF | tt | 340 | 147 | 84 |
| 12/0.15 um pair, 0.4 pF | ss | 429 | 133 | 132 |
| 12/0.15 um pair, 0.4 pF | ff | 283 | 161 | 56 |
| 17/0.21 um pair, 0.8 pF | tt | 353 | 150 | 85 |
| 17/0.21 um pair, 0.8 pF | ss | 471 | 132 | 142 |
| 17/0.21 um pair, 0.8 pF | ff | 297 | 162 | 56 |

## Attempts

| Change | Offset at tt (mV) | Lowest rest level of 10 samples at tt (mV) | Other result |
|---|---|---|---|
| pull-up 560 um | 11.7 | 50 | |
| pull-up 440 um | 14.9 | 183 | |
| pull-up 470 um | 13.7 | 144 | 16.0 mV at ss, above the window |
| pull-up 505 um (kept) | 12.7 | 104 to 116 | |
| pair 24/0.3 um (four times the area), 0.4 pF | 12.1 | 483 | tb_cml_rx at ss found no output crossing (mean 182 mV below VCM) |
| pair 17/0.21 um (twice the area), 0.4 pF | 12.1 | 343 | tb_cml_rx at ss found no output crossing |
| pair 24/0.3 um, 0.8 pF | | | tb_cml_rx at ss found no output crossing |
| pair 17/0.21 um, 0.8 pF (commit a664ba5) | 12.1 | 343, with 546 at ss and 212 at ff | the presence divider in the stopped-input deck did not toggle at ss and 1.6 GHz (1 PRESCK edge in 200 ns), so it was withdrawn (commit 28daedb) |

The rest level needs the pair's mismatch cut by at least 1.4 at tt and more at ff, which costs the receiver bandwidth that it does not have at ss. A larger pair can follow only once the receiver has margin at ss and 1.6 GHz, for example from a first stage whose load and the second stage's input are resized for the larger pair, or from an offset that the 1.6 GHz path does not see at full DC gain. The row stays pending.
