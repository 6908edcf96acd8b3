# Calibration and control logic

The logic in `logic/` calibrates the ring's band and VCTRL, centres the tracking sampler with its trim, hands the charge pump to the sampler and watches lock and the forwarded clock. It is synthesisable SystemVerilog with `alnyx_ctrl` as its top. Most of it runs on the 100 MHz REFCLK, including the presence count of PRESCK. The ring counter, the pump control, the centring walk, the slip, lock and loss detectors run on DIVCLK (the ring divided by 8), because the divided ring can run faster than 50 MHz and every packet of the pump must be counted. The two domains exchange levels through two-flop synchronisers, the ring count returns by a busy handshake, and every REFCLK wait on DIVCLK has a time-out except the centring walk's. PRESCK is asynchronous to both clocks, and SLIPA and SLIPB change just after a ring edge, so both pass through two-flop synchronisers. RST_N resets every control flop asynchronously and is released synchronously in each domain. Datapath registers that each step loads before it reads them (the band search's accumulator, pump total, timer and stored distance, the centring counter, the ring count, the burst counter, the lock window's counts, the slip references and the loss timer) have no reset.

## Modules

| Module | Clock | Role |
|---|---|---|
| `alnyx_ctrl` | both | top level, reset synchronisers, sampler capture, domain crossings |
| `alnyx_sequencer` | REFCLK | start-up sequence, loss timing, hand-over |
| `alnyx_band_search` | REFCLK | binary band search with neighbour compare, fine step, centre count, closing count, count confirmation, all through one adder |
| `alnyx_ring_counter` | DIVCLK | divided-ring count in the synchronised window |
| `alnyx_pump` | DIVCLK | HOLD, FORCE and FDIR, fine-step bursts of exact packet counts, freeze on LOST |
| `alnyx_centring` | DIVCLK | forced walk between the lock edges, return to the midpoint, trim search, all timed by one counter |
| `alnyx_presence` | REFCLK | ages of the last three PRESCK edges, clock-present signal |
| `alnyx_slip` | DIVCLK | reference sets of the two Gray taps, slip flags |
| `alnyx_lock_detect` | DIVCLK | LOCKED from sampler toggles and slips over 64 divided cycles |
| `alnyx_loss` | DIVCLK | LOST after 8 divided cycles without the clock |
| `alnyx_regs` | REFCLK | APB registers |
| `alnyx_sync`, `alnyx_reset_sync` | either | synchronisers |

## Calibration sequence

You program TARGET (the divided-ring count expected in 1024 REFCLK cycles, 512 at 1.6 GHz and 384 at 1.2 GHz) and LIMIT, then write CTRL with start set. The sequence below then runs by itself.

| Step | Injection | Pump | Action |
|---|---|---|---|
| band search | off | held, PRESET | binary search over the 3-bit band with 256-cycle counts against TARGET/4, then the band found and its slower neighbour are counted and the closer is kept |
| fine step | off | forced bursts | 1024-cycle counts, each followed by a burst of 16 packets per count of error (at most 512, halved whenever the error changes sign), until the count is within one of TARGET |
| wait | off | held | centring waits for the clock-present signal |
| centring walk | on | FORCE | after 64 settling cycles VCTRL rises one packet a divided cycle to the first slip, falls to the next slip while packets are counted (EDGES), and returns EDGES/2 packets |
| trim search | on | held | codes 0 and 255 are read, then a search from the top bit finds the highest code whose sampler majority matches code 0, and the code above it is kept, each code read over 64 divided cycles after 64 are discarded |
| centre count | on | held | one 1024-cycle count of the locked ring, which must be within one of TARGET |
| closing count | off | held | one 1024-cycle count, ASYM = count - TARGET; this ends the band search |
| hand-over | on | sampler | starts once the clock is present; LOCKED and tracking lock time run from here |

A slip can end a walk only once the slip reference has been learnt, so a ring that starts centring in a fast slip is walked through into lock. The 64 discarded cycles are 1.28 us at 1.6 GHz and 1.71 us at 1.2 GHz, which covers the settling of the sampler's trim bias after a code step. The whole sequence takes about 110 us at tt in the logic bench, and LOCKED asserts 1.32 us after the closing count at 1.6 GHz.

## Shared datapath

The steps of the band search never run together, so they share one datapath in `alnyx_band_search`. One 18-bit adder takes every operation, one a REFCLK cycle: the count's distance from TARGET as the window closes, each absolute value, the neighbour compare, the doubling of the fine step's distance by its gain shift, the pump total and its limit check, the counts that the fine step moved, and the closing check's balance. One 16-bit down-counter times the 256 and 1024-cycle windows, the burst time-out, the gain shift and the lock width of the closing check. The accumulator holds each count's error and then the closing balance, the stored register holds the best distance during the search, the first error during the fine step and the counts moved after it, and the burst size register counts the closing distance down. The extra cycles add about 10 REFCLK cycles to each fine-step iteration and change no decision.

In `alnyx_centring` one 16-bit counter with one incrementer counts the 64 settling cycles, the packets of the walk, the return to the midpoint (counted up from the complement of half the width) and the 128 cycles of each trim read, and its upper bits hold the trim's count of high decisions. The sequencer's loss timer also counts the first 15 cycles of centring.

## Presence, slips and lock

The clock-present signal comes from PRESCK, the receiver's clock divided by 64 (18.75 to 25 MHz over the link range). Both of its edges pass through a synchroniser on REFCLK, and the logic keeps the age in cycles of the last three, saturating at 15. The clock is present while the third edge back is under 15 cycles old, which is a sliding window of 16 cycles that must hold at least 3 edges. The link range gives 6 to 8 edges a window and a 0.8 GHz input gives 4, so a REFCLK offset or a synchroniser that resolves a cycle late cannot bring the count down to the threshold. The signal answers within 160 ns, and the logic bench measured 110 to 130 ns from a loss to absent and 70 to 90 ns from a return to present.

SLIPA and SLIPB are 2-bit Gray counts of the input cycles, sampled once a ring cycle on two taps half an input period apart. A locked ring shows at most two adjacent states on a tap, and a slip moves the count by one state. The slip detector learns a reference for each tap as the set of states seen until it has held unchanged for 32 clean divided cycles, where clean means that no two opposite states have been seen. An unclean set starts again from the state now seen. It learns afresh at each edge of the centring walk, at hand-over, when a lost clock returns and after every slip it flags. A tap reports a slip when it shows a state outside its reference on two successive divided cycles.

During the walk both taps are watched, and an edge needs a slip on both, because one tap's boundary may lie inside the lock range. A tap that reports alone before the other is marked as moved. At the end of the walk centring keeps tap A unless only tap A moved, and from then on the kept tap alone is watched. The kept tap's boundaries lie at least a quarter input period from the lock centre. Note that a drift of the sampling point by more than that, toward the nearer boundary, will be flagged as a slip.

LOCKED is judged over windows of 64 divided cycles. It asserts at the end of a window in which the sampler toggled at least the LOCK register's number of times (8 by default), the reference has been learnt and no state outside it was seen. It drops at once on a slip, on a single sample outside the reference and on a reference that is not clean, and at the end of a window with too few toggles.

## Loss

After injection has first been enabled, LOST asserts when the clock-present signal has been low for 8 divided cycles, and it clears when the clock is present again. The table gives what the logic does with a loss.

| Loss | While | Action |
|---|---|---|
| any | tracking | pump closed, band and trim held, LOCKED low |
| under 10 us | tracking | tracking resumes with a new slip reference |
| over 10 us | tracking or hand-over | PRESET from the tenth microsecond, then on return the fine step (its pump total cleared) and the centring rerun, and hand-over follows |
| under 10 us | centring | centring restarts from its settling cycles |
| over 10 us | centring | PRESET from the tenth microsecond, then on return the fine step reruns and centring restarts |

VCTRL is preset from the tenth microsecond of a loss rather than on its return, because a VCTRL left to leak for milliseconds can pass the point where the ring stops, and a stopped ring gives the loss detector no DIVCLK to see the clock return. Hand-over always needs a centring completed since reset, unless centring is off in CTRL.

CAL_FAIL is set, and the pump held with injection off, when any of these occurs:

- the fine step's net pump total would reach LIMIT, it has taken 32 counts without coming within one, or a burst is not acknowledged because the ring has stopped;
- the centring walk finds no edge within LIMIT packets while the ring runs. If the ring stops during the walk, as it can with an input faster than TARGET by more than the lock range, the calibration stays in centring with neither CAL_FAIL nor LOCKED;
- codes 0 and 255 of the trim give the same sampler decision;
- the centre count lies more than one from TARGET;
- the closing count lies further from TARGET than the lock width, which is EDGES converted to counts by the packets per count that the fine step measured (16 when it measured none). The distance is taken from ASYM, so it saturates at 128 counts.

## Ports

| Port | Direction | Description |
|---|---|---|
| REFCLK | in | 100 MHz reference |
| RST_N | in | asynchronous reset, active low |
| DIVCLK | in | divided ring from the divide-by-eight |
| SAMPLE | in | tracking sampler decision |
| PRESCK | in | receiver clock divided by 64, asynchronous |
| SLIPA[1:0], SLIPB[1:0] | in | Gray counts of the input sampled on the two slip taps |
| PSEL, PENABLE, PWRITE, PADDR[3:0], PWDATA[7:0] | in | APB on REFCLK |
| PRDATA[7:0], PREADY | out | APB read data, no wait states |
| BIAS_EN | out | bias and receiver enable (CTRL enable) |
| INJ_EN | out | injection enable |
| BAND[2:0] | out | MIM bank code, band 0 fastest |
| HOLD, FORCE, FDIR | out | pump closed, pump forced, forced direction (high raises VCTRL) |
| PRESET | out | drives VCTRL to its preset |
| ICP[1:0] | out | pump current scale |
| TRIM[7:0] | out | sampler trim |
| PICODE[6:0] | out | interpolator octant and step |
| LOCKED, LOST, CAL_FAIL | out | status |

## Registers

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 start (reads 0), 2 manual band, 3 centring on, 4 mode (reserved), 6:5 ICP | read/write | 0x29 |
| 1, 2 | TARGET | 16-bit count per 1024-cycle window | read/write | 512 |
| 3 | BAND | 2:0 manual band, 6:4 current band | 2:0 read/write, 6:4 read | 0 |
| 4 | STATUS | 0 LOCKED, 1 count confirmed, 2 LOST, 3 CAL_FAIL, 4 clock present, 5 searching, 6 centring | read | 0 |
| 5 | PICODE | 6:4 octant, 3:0 step | read/write | 0 |
| 6 | TRIM | trim in use, writable only with centring off | read/write | 0x80 |
| 7, 8 | EDGES | packets between the lock edges | read | 0 |
| 9, 10 | LIMIT | 16-bit pump limit in packets | read/write | 4096 |
| 11 | ASYM | closing count less TARGET, signed, saturated to a byte | read | 0 |
| 12 | LOCK | 6:0 sampler toggles that LOCKED needs in 64 divided cycles | read/write | 8 |

Addresses 13 to 15 read zero. The count is confirmed in STATUS when two successive 1024-cycle counts during tracking lie within one of TARGET while LOCKED is high.

## Building and testing

| Command | What it does |
|---|---|
| `make -C logic lint` | Verilator lint with all warnings |
| `make -C logic synth` | Yosys synthesis through `read_slang`, which must infer no latch, and the cell count |
| `make -C logic area` | cell area in the kit's high-density library at tt, before placement |
| `python3 benches/reset.py` | Icarus reset test, prints `reset_unknown` |
| `python3 benches/logic.py` | reset test, mapped area and the cocotb bench, prints `reset_unknown`, `flip_flops`, `area_um2`, `failures` and `cpu_s` |
| `python3 benches/logic.py area` | the mapped area alone |
| `python3 benches/logic.py bench --cases NAME` | the cases whose names start with NAME |

Mapped to sky130_fd_sc_hd at tt the logic takes 20,840 um2 before placement with 403 flip-flops (`python3 benches/logic.py area`, which prints `area_um2` and `flip_flops` through the same Yosys mapping as `make -C logic area`). That is about twice the architecture's 10,000 um2 for the logic, and the signoff row stays pending.

The cocotb bench closes the logic's loops around the loop model (`alnyx.model.Plant`) with the parameters in `tests/cases/model_<corner>.json`. REFCLK runs at 100 MHz. At each rising DIVCLK edge the bench reads the logic's codes and runs one divided cycle of the plant with them, then drives SAMPLE, SLIPA and SLIPB at the falling edge and the next rising edge after the plant's period. PRESCK toggles every 32 input periods while the clock is present. The Gray counts count input cycles against the plant's injection phase unwrapped by its turns, with tap A's boundaries half an input period from the lock centre unless a case moves them, and they stand still while the clock is absent. A stopped ring gives no DIVCLK edge. The two 50 ms losses are made affordable by skipping the held stretch: 20 us into the loss, when the pump is closed and no clock is injected, the plant is advanced through all but 40 us of the loss in blocks of free-running cycles with its leakage, while the simulator runs on for 20 us. The logic cannot tell the difference, because its loss timer has saturated, and a preset asserted by the logic is applied again at the next divided cycle. Each case writes its checks to `build/logic_bench/checks.jsonl`, and `failures` counts the failed checks (or the failed tests, if more).

## Bench cases

Every case below passes in `python3 benches/logic.py` with the plant's fixed seed of 1 (456 checks in 59 cases, `failures = 0`, `reset_unknown = 0`, `area_um2 = 20840.0`, 85 s of CPU with the reset test and the mapping).

| Case | Checks |
|---|---|
| `registers` | reset values, every writable field in both patterns, read-only fields, TRIM writable only with centring off, unused addresses, PICODE, ICP and BIAS_EN ports |
| `centring_{tt,ss,ff}_{1.2,1.6}GHz` | no CAL_FAIL, LOCKED within 2 us of the closing count with the ring locked, tracking within a quarter of the half width of the centre, no slip, band as the model's search, EDGES within 15% of the lock width, ASYM within 2 of the ring's count, confirmed count in STATUS |
| `fast_divided_ring` | each band-search count within 2 of the ring at ff (divided rings of 64 to 83 MHz), and a full-window count within 2 at 137 MHz, faster than REFCLK |
| `band_target_*` (17) | the closer band kept for targets at each band's preset frequency and between bands, the fine step within one of TARGET, CAL_FAIL for targets outside every band |
| `clock_absent_at_start` | band search and fine step without the clock, no injection and no LOST until it comes, then lock |
| `clock_absent_at_handover_short`, `_long` | LOST while waiting, no injection or tracking until the clock returns, no fine step and the trim kept after the 6 us absence, preset, fine step and centring after the 15 us one, LOCKED within 2 us of hand-over |
| `loss_while_locked_*`, `loss_50ms_leak_*` | clock-present low within 160 ns and LOST within 12 divided cycles after it, pump closed and codes held, VCTRL at its preset from the tenth microsecond of a long loss, fine step and centring only after a long loss, trim kept after a short one, LOCKED again, with 1 nA of leakage either way in the 50 ms losses |
| `presence_*` | clock present at every REFCLK cycle for 20 us at 1.2 and 1.6 GHz with REFCLK 100 ppm fast and slow, absent and present again within 160 ns, absent at 0.35 GHz and present at 0.8 GHz |
| `single_slip` | one turn of the ring flagged once within 8 divided cycles, LOCKED low after it and high again within 3 us |
| `relock_position_{0..3}` | a 3 us loss with the Gray count moved by 0 to 3 states on return, no slip flagged, LOCKED within 2 us of the return |
| `gray_drift` | the sampling point moved 150 input degrees either way after hand-over, the kept tap holding its state, no slip flagged and LOCKED held |
| `long_loss_recentring` | at 1.2 GHz, a 15 us loss with PRESET from the tenth microsecond, the pump total cleared, the fine step and then the centring rerun before tracking, LOCKED within 2 us of hand-over |
| `trim_settling` | the sampler held high for 900 ns after every trim code step, and the calibration still centres and locks |
| `slipping_ring` | on a 2% lock range and a 1.5% input step, LOCKED low whenever the phase has turned within 64 cycles, both with a sampler too noisy to pull the ring in and with the normal one |
| `presence_crossing` | tap A's boundary at half the half width, tap B kept by centring, then tracking with tap A on its boundary and no slip flagged |
| `loss_during_walk`, `loss_during_trim` | centring restarts after the loss (after the fine step for the 15 us loss), hand-over only after a completed centring, tracking centred |
| `cal_fail_*`, `ring_stopped` | CAL_FAIL with no trim flip, with the pump limit, with an asymmetry beyond the width at the closing count, with a 6% asymmetry at the centre count, and with a stopped ring whose counts time out |
| `lock_threshold`, `manual_band`, `centring_off` | the LOCK register's toggle count, a manual band, and a calibration with a written trim |
