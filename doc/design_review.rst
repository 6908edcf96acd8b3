Design review
=============

The architecture was reviewed twice before design work, each time by reading the plan against the specification and working concrete cases through it. Every case below was checked against the plan. Its fix is in the design, or in the description of the part that will carry it where that part is not built yet. No limit was eased.

The last column names the run or test that shows the fix, and says whether it exists yet. Bench names refer to ``signoff/alnyx.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sampler clock was taken from PH outputs, 60 to 150 ps after the ring node, while the receiver output had no matching delay, so tracking settled up to the edge of the lock range.
     - High
     - The sampler's data was to pass through a replica of the clock path, with a 3-bit trim for the rest. The buffer's testbench showed the replica lagging the phase buffers by 16 to 181 ps over the corners, so the detector now uses the fallback and compares stage 1's delay with stage 2's on phase outputs alone. That detector's gain is too low for the injected stage's own asymmetry, and the offset is still open.
     - ``sampler`` bench and the ``sampler_offset`` row, 10 degrees untrimmed at every corner at 1.2 and 1.6 GHz. Exists, and misses with 31 degrees at tt and 1.6 GHz.
   * - R2
     - The ring gain of a replica-biased symmetric load is near 1 GHz/V, so a continuous pump slewed 20 to 33 MHz/us with a limit cycle of up to a third of the half lock range.
     - High
     - One charge packet per divided cycle, ICP and CF sized from the measured gain for 1.5 to 3 MHz/us, and a 2-bit ICP scale.
     - The ``ring`` bench prints the gain at each band centre (exists; 0.54 to 1.33 GHz/V at tt over the bands of the low-threshold ring). The model's tracking bandwidth and dither at every corner (exist, met). The pump was re-sized to 1.5 times its first current for the low-threshold ring, which gives 1.33 to 3.02 MHz/us over the corners and input ends, because the ring gain times the pump current spreads by 2.3 times, more than the window's factor of 2, so the window cannot hold at ss and 1.2 GHz with one current.
   * - R3
     - Tracking lock could not come within 2 us of the band search, because the fine step and two count windows came after it.
     - High
     - The fine step ends the band search, tracking lock time runs from injection enable, and LOCKED comes from sampler toggles in 64 divided cycles.
     - The ``tracking_lock`` row (exists, pending) and the logic bench's check of LOCKED within 2 us of the closing count in its corner cases (exists, passes).
   * - R4
     - The phase-spacing budget assumed the minimum lock range, and single-ended buffers saw the injection ripple on stage 1.
     - Medium
     - The budget is taken at the widest range (ff, 800 mV), every buffer senses its stage differentially, and the receiver limits.
     - The ``phase_spacing`` row at 200 and 800 mV (not built yet). The receiver's limit ratio is printed by ``tb_cml_rx`` (exists).
   * - R5
     - Supply ripple at 1.2 GHz broke the jitter budget, since a 2% lock range gives only a 12 MHz corner.
     - High
     - The ring is held to 10 MHz/V at 10 MHz, the lock range is designed to 4%, and the buffer self-bias corner lies above 30 MHz.
     - The ``ring`` bench's supply sensitivity, held to 10 MHz/V by the ``ring_supply`` row (exists, and misses with 179 MHz/V at tt). The ``ripple_jitter`` row at 1.2 and 1.6 GHz (not built yet).
   * - R6
     - The loss detector was armed too late and acted too slowly, so VCTRL could slew past the lock range.
     - High
     - A clock-present signal from separate sampling flops, LOST armed after injection is first enabled and acting within 8 divided cycles, and a fine step after a long loss. The second review moved the presence flops (case 1 below).
     - The loop bench's ``presence_held`` and ``presence_absent`` figures (exist). The logic bench's ``clock_absent_at_handover_short``, ``clock_absent_at_handover_long``, ``losses_while_locked`` and ``long_loss_recentring`` cases (exist, pass).
   * - R7
     - At 1.6 GHz the divided ring equals REFCLK/2 and runs faster at ff, so a count on REFCLK dropped edges.
     - High
     - The counter runs in the divided-ring domain with a synchronised window and a handshake.
     - The logic bench's ``fast_divided_ring`` case (exists, passes). The flow's slack rows (not built yet).
   * - R8
     - The binary band search could end a whole band away from the target.
     - High
     - The neighbouring band is counted and the closer kept. CAL_FAIL comes only from the fine step's pump limit.
     - The logic bench's ``band_targets`` case, with targets at each band edge, between bands and outside every band (exists, passes).
   * - R9
     - The simulation cost did not close, and a short run could not tell lock from a slow slip.
     - Medium
     - Lock edges come from one transient with a slow outward ramp, and the closed loop starts within 0.3% and 45 degrees.
     - The loop bench prints its CPU seconds (exists). The ``lockrange`` bench, which finds each edge from held or slowly ramped runs on the reduced deck (exists, ``lock_range`` met on the schematic at ss and pending until the extracted ring).
   * - R10
     - The injection corner was misstated as a 40 ns response.
     - Medium
     - Every budget uses M times the half lock range, about 10 ns at 1.6 GHz for 2%.
     - The ``model_agreement`` row of the ``loop`` bench, whose 45 degree phase step on the transistor ring settles with the time constant of M times the half lock range (exists). The model's phase-step test holds it to that constant (exists).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Both flops sampled zero crossings of the receiver output, so a 7-degree clock-spacing error left a dead zone in which clock-present read low with a good clock, and with no clock their own offsets could differ and hide a loss.
     - High
     - The tracking detector no longer samples the receiver (R1), so the two presence flops sample the receiver output at PH4 and PH5, half an input period apart, where a present clock gives opposite values. Their data passes through the limiting replica buffer, which holds a static level when the clock stops, so both flops then read the same value. No deliberate offset is needed.
     - The loop bench's ``presence_held`` (the flops disagree at every PH4 edge of the hold window) and ``presence_absent`` (they agree with no clock). Exists, and both hold at tt and ss.
   * - 2
     - A band chosen at -40 C need not reach the same frequency at 125 C, because the rows test each corner at one temperature only.
     - High
     - The band bank and VCTRL range are sized so that a band chosen at one temperature holds its frequency at the other extreme and at both supply limits.
     - The ``ring`` bench runs the band chosen for 300 and 400 MHz at -40 and 125 C and at 1.71 and 1.89 V, and the ``band_hold`` row holds the margin above zero. Exists. The case holds for the design as it is: the margin is -24% at tt, so the row is pending.
   * - 3
     - Starting before the forwarded clock arrives let LOST freeze the band search at its first trial value.
     - High
     - LOST freezes the codes and the pump only after injection has first been enabled. Before that a missing clock only holds the sequencer at hand-over.
     - The logic bench's ``clock_absent_at_start`` case (exists, passes).
   * - 4
     - After a long clock loss VCTRL leaks until the ring stops, and nothing can see the clock return.
     - High
     - After a loss of more than 10 us VCTRL is driven to its preset level until the clock returns, the pump total is cleared before the fine step, and the count handshake gets a REFCLK timeout.
     - The logic bench's ``loss_50ms_leak`` cases, with 1 nA of leakage either way (exist, pass).
   * - 5
     - LOCKED could assert while the ring slips cycles, because the sampler toggles on every slip.
     - High
     - LOCKED also requires that a sample a quarter input period from the detector's stays constant over the 64 divided cycles, and it clears when that sample changes.
     - The logic bench's ``slipping_ring`` case (exists, passes at the bench's fixed plant seed). At one of ten other plant seeds LOCKED still asserts for 3 divided cycles during a slip, as recorded in the design notes.
   * - 6
     - The agreement figure, an rms over 1 us, passed a model ten times too slow.
     - High
     - The rms difference is taken over the first two time constants of the transistor response, with both responses scaled to the settled output step.
     - The ``model_agreement`` row, printed by the ``loop`` bench at every corner from a 45 degree step on the transistor ring and the model fitted at that corner (exists).

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Tracking settles 31 input degrees off centre at tt and beyond the lock range at ff, because the stage-delay detector has about 3 ps of gain for 1% of detune against 8 ps of the injected stage's own asymmetry.
     - High
     - A centring step at start-up walks VCTRL to both lock edges with the pump forced, returns to the midpoint and searches an 8-bit trim for the flip there. The logic does this, and the tracking sampler now has the 8-bit trim (binary current sinks on its blend node, about 0.19 ps a step) and the pump has FORCE and FDIR.
     - The logic bench's centring cases at the tt, ss and ff parameter sets (exist, pass). The ``centred_offset`` and ``centred_drift`` rows of the ``sampler`` bench (exist, pending: the centred offset is within 1.5 degrees wherever the flop's trim acts, but the trim does not act with a 300 MHz clock at ff, and one code does not hold the centre over temperature, because the ring's lag at the sampler inputs moves by 15 to 34 ps from 125 to -40 C). ``lock_corners`` (pending: the substitute's ten-cycle runs show that the whole deck's flip lies beyond 0.3% of the model's centre at ss and ff). The model's ``tracking_lock`` with the trimmed sampler (exists, pending: 2.32, 1.38 and 3.84 us at tt, ss and ff, set by the dither that the sampler's noise drives at this detector's slope).
   * - L2
     - The ring follows the supply at 100 to 179 MHz/V for 10 MHz ripple, because the replica amplifier's PMOS mirror follows VDD while VBN is referred to ground.
     - High
     - A folded-cascode replica amplifier with a ground-referred output mirror, and the dummy injectors' gate taken from VCM through a filter to VDD, as the receiver output moves. In the circuits.
     - ``ring_supply`` at every corner (exists, pending: 26.2, 4.2 and 18.2 MHz/V at tt, ss and ff at stage 1 with the band bits driven from the rippling supply, down from 179 at tt on the first ring; the residual is the sum of terms of both signs from the phase buffers' input, the input pairs' bodies and the band switches, which weigh differently at each corner).
   * - L3
     - The ring loads sit at their threshold, so a band chosen at one temperature misses its frequency at the other extreme.
     - High
     - Low-threshold PMOS loads at L of 0.35 um, a control range of 0.6 to 1.1 V, and bands with room for the drawn ring. In the circuits.
     - ``band_hold`` and the ring rows at every corner (exist, all met: ``band_hold`` 10.2%, 5.8% and 3.9% at tt, ss and ff).
   * - L4
     - CI took 95 minutes and the ff loop did not finish, so the met row ``lock_typical`` depends on the speed of the machine.
     - High
     - Reduced decks for block benches, the specification's substitute where the whole loop exceeds 30 minutes a corner, and the whole loop as a make target. The substitute is built and runs at ss and ff (a settling run on a behavioural ring fitted at the corner, and two ten-cycle runs on the whole deck). Its ten-cycle runs do not yet correct from both sides at any corner, so CI keeps the whole-transistor loop at tt, with a 2.4 us run, and ``make loop-corners`` closes it at every corner.
     - Each bench's printed CPU seconds and the CI time in the README (exist; CI is still over 150 core-minutes, listed as ``ci_budget``). ``lock_corners`` (pending).
   * - L5
     - The closed loop starts on its easier side, 0.3% slow.
     - Medium
     - After centring the transistor loop starts 0.3% fast, and the model runs both sides.
     - The model bench runs both start sides at both input ends (exists). The loop bench starts the transistor loop at tt 0.3% fast of the model's calibrated centre, with its band and trim code (exists).
   * - L6
     - A 0.5 fF capacitor centres the sampler's offset at tt alone.
     - Medium
     - Remove it and let the centring trim take the offset at every corner. Removed, with the 8-bit trim in its place.
     - The ``sampler`` bench at every corner (exists, ``sampler_offset`` pending: the untrimmed offset grew to 54 degrees at tt without the capacitor, which the trim takes).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Centring pushed tracking lock past 2 us, because it ran after the band search and overflowed 8-bit registers.
     - High
     - Centring comes before a closing count with injection gated off, which ends the band search. EDGES and LIMIT have 16 bits.
     - The logic bench's LOCKED case, timed from the end of the closing count (exists, passes: 1.32 us at 1.6 GHz and 1.73 to 1.76 us at 1.2 GHz on the model). The ``tracking_lock`` row (exists, pending with 3.07 us at tt).
   * - R12
     - The slip detector fired inside the lock range, because two presence samples cross an input edge within it.
     - High
     - A third presence sample at the blend of PH4 and PH5 makes a 2-bit Gray count, and only a full turn one way is a slip. The logic counts it, and the third sampler (QUARTER) is in the circuits.
     - The logic bench's crossing case at half the half width (exists, passes). The sampler bench prints where each presence sample changes across the lock range (exists). It shows that PRESENT_A and PRESENT_B read alike inside the lock range at tt and 1.2 GHz and at ff and 1.6 GHz, so the clock-present signal fails there, and that the Gray count does not step at tt and 1.6 GHz or at ss. Both are listed in ``signoff/pending``.
   * - R13
     - A 6-bit trim could not give both a 5 degree step at ss and the ff range.
     - Medium
     - 8 bits, or 3 coarse and 5 fine with overlap. The logic, the TRIM register and the sampler carry 8 bits.
     - The sampler bench's trim step and range at every corner (exists: 1.26 and 1.21 input degrees a step at ss, and 48 ps of range at ff and 1.6 GHz, which covers the ring's lag there; at ff and 1.2 GHz the flop's flip hardly moves with the code, because its blend legs are too fast for a 300 MHz clock).
   * - R14
     - A clock loss during centring resumed tracking with a half-searched trim.
     - Medium
     - A loss during centring returns to the start of centring, and hand-over needs a centring completed since reset.
     - The logic bench's losses during the walk and during the trim search (exist, pass).
   * - R15
     - The CI substitute could not show lock with this detector, because its behavioural ring had equal stage delays.
     - Medium
     - The behavioural ring carries stage 1's delay against detune, the model keeps the ring's and the flop's offsets apart, and the ten-cycle run starts once slow and once fast.
     - The model keeps the two offsets apart (exists). The loop bench's settling run on the fitted behavioural ring and its two ten-cycle runs (exist). The settling run locks at every corner, but the ten-cycle runs show the whole deck's flip lying outside 0.3% of the model's centre, so ``lock_corners`` stays pending at ss and ff.

Review of the calibrated loop
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The stage-delay detector's zero follows the injection's pull on stage 1, which moves 15 to 34 ps from 125 to -40 C at ss, against a gain of 1.3 to 2.9 ps per % of detune, so the settling point leaves the lock range with temperature.
     - High
     - A current-mode latch on the blend of stages 1 and 2, clocked from the receiver output, with an 8-bit trim. It is designed and gave 20.7 to 28.8 ps per % and a centred offset within 2.7 input degrees at tt and ff, but it is not in the top level, because at ss and 1.6 GHz its enable reads the wrong decision (C2). The top level keeps the stage-delay flop.
     - ``sampler_offset``, ``centred_offset`` and ``centred_drift`` at every corner and both input ends (exist, pending on the stage-delay flop), and ``lock_corners`` (exists, pending). The detector's own runs are in the design note on the injection phase detector's integration.
   * - C2
     - A CMOS phase buffer in a detector path drifts 140 to 230 ps at ss, and the buffer moves about 750 ps/V with the supply.
     - High
     - No CMOS buffer in the detector's data or clock path, and a phase buffer held to 150 ps/V. An input-pair buffer met 74, 84 and 29 ps/V at tt, ss and ff and brought ``ring_supply`` to 3.9, 2.8 and 3.9 MHz/V, but took 495 ps at ss against 250, and it waits for the new detector. The new detector's enable still comes through a phase buffer, and that is why it fails at ss; a third latch clocked by ring stage 3 is the fix in design.
     - ``ring_supply`` (exists, pending at 26.2, 4.2 and 18.2 MHz/V with the present buffer), a buffer supply row (not yet in the configuration, it comes with the new buffer), ``centred_drift`` (exists, pending) and ``ripple_jitter`` (not built yet).
   * - C3
     - The clock-present signal read the clock as absent while the ring was locked, because the presence flops raced a replica of the receiver output against blends of their clock.
     - High
     - Presence from a CML divide-by-two and a TSPC chain to divide by 64, counted on both edges on REFCLK, and slips from a Gray count of the input divided by four sampled on two phase taps. The logic does this now. The circuit is designed and read presence right at every corner measured, but it flagged false slips near the lock edges at three of six corner and input-end pairs, so it is not in the top level yet.
     - The logic bench's ``presence_refclk``, ``single_slip``, ``relock_positions`` and ``gray_drift`` cases (exist, pass). A presence and slip row on the sampler bench (not yet in the configuration, it comes with the circuit; ``presence_circuit`` in ``signoff/pending``).
   * - C4
     - VCTRL cannot hold through a long loss, and the hold figure came from a 50 ns window at the solver's noise floor.
     - Medium
     - After a loss of over 10 us the logic reruns the fine step and the centring, and a hold bench measures VCTRL's drift over 25 us with the pump closed.
     - The ``pump_hold`` row of the ``hold`` bench at every corner (exists, met: 4.1e-5, 8.6e-5 and 7.5e-5 % over 10 us at tt, ss and ff in the CI run of commit a0593a5). The logic bench's ``long_loss_recentring`` case (exists, passes).
   * - C5
     - Centring read an unsettled trim, and the flop's first decision lay 1.4 to 3.4 ps from every later one.
     - Medium
     - The logic discards the detector's decisions for 64 divided cycles (over 1 us) after each trim step. The new detector's trim settles in 2.5 to 33 ns, but it is not in the top level yet.
     - The logic bench's ``trim_settling`` case (exists, passes). ``trim_settling`` and ``flop_first_decision`` in ``signoff/pending`` for the stage-delay flop.
   * - C6
     - CI took 238 to 243 core-minutes against 150.
     - High
     - The substitute's ten-cycle runs hold one pump window after a held settle, the unused block testbenches left sign-off, and each bench prints its CPU against the architecture's budget table.
     - Each bench's printed CPU and the CI time, total CPU and core count in the README (exist; ``ci_budget`` pending, because the whole-transistor loop at tt and the sampler bench still exceed their lines).

Review of the second revision
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - A latch on stage 1 alone would flip only at a lock edge, because stage 1 crosses a quarter input period from the receiver's crossings at the lock centre.
     - High
     - The latch's data is an equal blend of stages 1 and 2, with the stage-2 pair switched off at M = 2. The designed detector does this.
     - The detector's sampler bench runs (untrimmed offset of -35.9 to +12.4 input degrees, carried by the trim; design note on the injection phase detector's integration). ``sampler_offset`` in the configuration still holds the stage-delay flop.
   * - R17
     - The presence count sat on its threshold with one edge counted in 16 REFCLK cycles.
     - High
     - Both edges of the divided clock are counted, over a sliding 16-cycle window.
     - The logic bench's ``presence_refclk`` case at 1.2 and 1.6 GHz with REFCLK 100 ppm fast and slow (exists, passes).
   * - R18
     - An undriven receiver could rest at its own offset and let the presence divider run by itself.
     - Medium
     - A deliberate offset in the receiver's input bias, and keepers in the divider chain. Designed, with an offset of 10.9 to 14.9 mV over the corners, but two of 10 mismatch samples rested only 104 and 110 mV from balance, so the offset must grow; not in the top level yet.
     - An operating point of the undriven receiver over 10 mismatch samples and a no-input run of the divider (designed with the circuit, not yet in the configuration; ``presence_circuit`` in ``signoff/pending``).
   * - R19
     - The slip rule missed single slips and kept a stale reference.
     - Medium
     - The reference is taken afresh after every lock acquisition as the states seen over 32 clean divided cycles, a slip is a state outside it on two successive samples, and centring keeps the tap whose state holds across the walk. The logic does this.
     - The logic bench's ``single_slip``, ``relock_positions`` and ``gray_drift`` cases (exist, pass).
   * - R20
     - The CI budget did not close on the plan's own costs.
     - Medium
     - Each bench prints its CPU against its line, and the ten-cycle runs hold one pump window.
     - The CI time and each bench's CPU in the README (exist; ``ci_budget`` pending).
