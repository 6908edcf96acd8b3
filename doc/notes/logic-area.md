# Logic area against the 10,000 um2 budget

## What failed

The logic mapped to 32,264 um2 with 590 flip-flops (`make -C logic area`, Yosys mapping to the kit's sky130_fd_sc_hd tt Liberty, before placement), against the architecture's 10,000 um2 for the logic. The new presence and slip inputs brought it to 32,396 um2 with 598 flip-flops (`python3 benches/logic.py area` at commit 9778f80).

## Cause

A reset flip-flop (dfrtp_1) is 25 um2, so the budget holds about 250 of them with some 3,700 um2 of gates. The registers of the architecture's table alone need about 110 bits, and the band search, fine step and closing check carried 16 to 33-bit registers and adders of their own for each step (282 flip-flops in `alnyx_band_search` before the attempts).

## Attempts

Each figure is from `python3 benches/logic.py area` on the source of the attempt.

| Attempt | Change | Flip-flops | Area, um2 |
|---|---|---|---|
| 1 | PRDATA read combinationally, ring and window counts held to 12 bits with saturation | 572 | 31,149 |
| 2 | closing check by adding packets and taking off counts in turn (an 18-bit balance) in place of two 33-bit shift-and-add products, ASYM held as its saturated byte | 537 | 29,386 |
| 3 | fine-step bursts held to 10 bits, the fine step's packets derived from its pump total | 515 | 28,394 |
| 4 | each count kept only as its 14-bit signed distance from the target, the trim searched from its top bit with one code and a bit index, one register for the best distance and the first error, and the burst time-out counted down in the closing check's counter | 477 | 25,919 |
| 5 | the counts that the fine step moved kept in the same register after the step, and a 3-bit gain shift | 464 | 25,587 |
| 6 | one 16-bit down-counter for the count window, the burst time-out and the closing check's lock width, and one 18-bit accumulator for each count's error and the closing check's balance | 439 | 24,854 |
| 7 | one 18-bit adder for the band search, fine step and closing check, with each absolute value, comparison, gain doubling, pump total and closing balance taken in its own REFCLK cycle through it | 423 | 22,513 |
| 8 | one 16-bit counter in the centring for its settling cycles, the walk and the trim reads, and the return to the midpoint counted up from the complement of half the width on the walk's own incrementer | 416 | 21,891 |
| 9 | the trim's count of high decisions kept in the upper bits of the centring counter, the centring's settling count in the sequencer's loss timer, and the closing distance counted down in the burst size register | 397 | 21,203 |
| 10 | no reset on datapath registers that every step loads before it reads them (the band search's accumulator, pump total, stored distance, timer and burst size, the ring count, the burst counter, the lock window's counts, the slip references and the loss timer), which maps them to the 20 um2 flip-flop without reset | 397 | 20,512 |
| 11 | the presence count over a sliding 16-cycle window from the ages of the last three PRESCK edges (a timing fix, not a cut) | 403 | 21,000 |
| 12 | no reset on the centring counter, which its idle state clears | 403 | 20,840 |

After attempt 3 the slip rule changed (a sample outside the reference or a growing reference blocks LOCKED), which left the area at 28,271 um2 with 515 flip-flops before attempt 4. The logic bench passes after every attempt (456 checks in 59 cases), and after attempt 4 it also passes whole with the plant seeded 2, 3 and 4 in place of 1 (scratch runs, not kept).

## Status

The row stays pending. The cuts so far take 21%, and reaching 10,000 um2 needs a datapath redesign rather than narrower registers. After attempt 4 the band search, fine step and closing check alone map to about 12,000 um2 with some 180 flip-flops and seven adders of 14 to 18 bits, and the centring to about 4,100 um2. One shared counter and adder for the band search, fine step, closing check, walk and bursts, which never run together, with the pump's burst counter folded into it, is the next step.
