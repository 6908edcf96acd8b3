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

After attempt 3 the slip rule changed (a sample outside the reference or a growing reference blocks LOCKED), which left the area at 28,271 um2 with 515 flip-flops before attempt 4. The logic bench passes after every attempt (456 checks in 59 cases, `failures = 0`, `reset_unknown = 0`), and after attempt 4 it also passes whole with the plant seeded 2, 3 and 4 in place of 1 (scratch runs, not kept). Attempts 6 to 12 each passed `python3 benches/logic.py` on their own source before they were committed, at 65 to 88 s of CPU.

Two smaller changes after attempt 6 gave no saving and were not kept: the pump total's add and subtract written as one adder with a conditional inversion (24,900 um2) and the count's saturation taken from its top bits in place of two comparisons (24,931 um2), against 24,854 um2 for attempt 6. Abc's mapping moves by about 50 um2 between such equivalent forms.

The first bench run of attempt 7 failed 20 of its 31 tests, because the testbench reads the band search's `error`, `fine_packets` and `fine_counts` by name and the new source had dropped them. They were put back as wires, which synthesis removes, and the run passed. The design did not change between the two runs.

## Status

The row stays pending at 20,840 um2 with 403 flip-flops (attempt 12, `python3 benches/logic.py` at commit a7f4659), against 10,000. The twelve attempts have taken 36% off the 32,396 um2 of commit 9778f80. A per-module mapping of attempt 12 (Yosys with the hierarchy kept, which maps to within 1% of the flat figure) gives the band search 8,115 um2, the centring 3,244, the registers 2,954, the sequencer 1,884, and the slip, pump, lock, presence, ring counter, loss and synchroniser blocks 5,000 between them.

Each flip-flop now costs about 45 um2 with its input multiplexer, so the 10,000 um2 budget holds some 200 flip-flops with their next-state logic. The architecture's registers need about 110 bits, and the synchronisers, the slip and lock detectors, the presence and loss detectors and the ring counter need some 120 more, before the band search, fine step, centring and sequencer hold any state. Reaching 10,000 um2 therefore needs more than sharing inside the steps. The remaining candidates are a single sequencer in place of the three state machines of the sequencer, band search and centring, with the centring's walk counted in the reference domain through the ring count's handshake, and narrower EDGES, LIMIT and TARGET fields, which the architecture's register table would have to allow.
