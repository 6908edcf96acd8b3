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
     - The ``tracking_lock`` row (exists, met: 0.68 and 0.56 us at tt, 1.10 and 0.59 at ss and 0.44 and 0.40 at ff, at 1.6 and 1.2 GHz, model, CI run of commit e59814c) and the logic bench's check of LOCKED within 2 us of the closing count in its corner cases (exists, passes).
   * - R4
     - The phase-spacing budget assumed the minimum lock range, and single-ended buffers saw the injection ripple on stage 1.
     - Medium
     - The budget is taken at the widest range (ff, 800 mV), every buffer senses its stage differentially, and the receiver limits.
     - The ``phase_spacing`` row at 200 and 800 mV (not built yet). The receiver's limit ratio is printed by ``tb_cml_rx`` (exists).
   * - R5
     - Supply ripple at 1.2 GHz broke the jitter budget, since a 2% lock range gives only a 12 MHz corner.
     - High
     - The ring is held to 10 MHz/V at 10 MHz, the lock range is designed to 4%, and the buffer self-bias corner lies above 30 MHz.
     - The ``ring`` bench's supply sensitivity, held to 10 MHz/V by the ``ring_supply`` row (exists, met: 3.23, 2.92 and 4.61 MHz/V at tt, ss and ff, CI run of commit e59814c). The ``ripple_jitter`` row at 1.2 and 1.6 GHz (not built yet).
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
     - The logic bench's centring cases at the tt, ss and ff parameter sets (exist, pass). The ``centred_offset`` row (exists, met: within 3.1 input degrees at every corner and input end with the injection phase detector, CI run of commit e59814c) and ``centred_drift`` (exists, pending: met at tt and ss and at ff and 1.2 GHz, no figure at ff and 1.6 GHz). ``lock_corners`` (exists, pending: met at tt and ff by the substitute, missed at ss, where the settling run's detector never toggles). The model's ``tracking_lock`` (exists, met at every corner).
   * - L2
     - The ring follows the supply at 100 to 179 MHz/V for 10 MHz ripple, because the replica amplifier's PMOS mirror follows VDD while VBN is referred to ground.
     - High
     - A folded-cascode replica amplifier with a ground-referred output mirror, and the dummy injectors' gate taken from VCM through a filter to VDD, as the receiver output moves. In the circuits.
     - ``ring_supply`` at every corner (exists, met: 3.23, 2.92 and 4.61 MHz/V at tt, ss and ff at stage 1, CI run of commit e59814c, with the input-pair phase buffer and one ring node's band bank on the replica half-stage).
   * - L3
     - The ring loads sit at their threshold, so a band chosen at one temperature misses its frequency at the other extreme.
     - High
     - Low-threshold PMOS loads at L of 0.35 um, a control range of 0.6 to 1.1 V, and bands with room for the drawn ring. In the circuits.
     - ``band_hold`` and the ring rows at every corner (exist, all met: ``band_hold`` 10.2%, 5.8% and 3.9% at tt, ss and ff).
   * - L4
     - CI took 95 minutes and the ff loop did not finish, so the met row ``lock_typical`` depends on the speed of the machine.
     - High
     - Reduced decks for block benches, the specification's substitute where the whole loop exceeds 30 minutes a corner, and the whole loop as a make target. With the injection phase detector the substitute's ten-cycle runs correct from both sides at every corner, so CI runs the substitute at tt too, and ``make loop-corners`` closes the whole loop at every corner.
     - Each bench's printed CPU seconds and the CI time in the README (exist; CI is still over 150 core-minutes, listed as ``ci_budget``). ``lock_typical`` (exists, met by the substitute at tt, CI run of commit e59814c; the whole-transistor loop at tt also locked, on commit 653f527). ``lock_corners`` (exists, pending at ss).
   * - L5
     - The closed loop starts on its easier side, 0.3% slow.
     - Medium
     - After centring the transistor loop starts 0.3% fast, and the model runs both sides.
     - The model bench runs both start sides at both input ends (exists). The loop bench starts the transistor loop at tt 0.3% fast of the model's calibrated centre, with its band and trim code (exists).
   * - L6
     - A 0.5 fF capacitor centres the sampler's offset at tt alone.
     - Medium
     - Remove it and let the centring trim take the offset at every corner. Removed, with the 8-bit trim in its place.
     - The ``sampler`` bench at every corner (exists, ``sampler_offset`` pending: with the injection phase detector the untrimmed offset is 5.2 to 22.3 input degrees, which the trim takes, CI run of commit e59814c).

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
     - The sampler bench's trim step and range at every corner (exists: 1.38 to 2.18 input degrees a step and about 175 degrees of range with the injection phase detector, but up to 5.52 degrees a code near the centring code at ff and 1.2 GHz, so ``trim_step`` is pending, CI run of commit e59814c).
   * - R14
     - A clock loss during centring resumed tracking with a half-searched trim.
     - Medium
     - A loss during centring returns to the start of centring, and hand-over needs a centring completed since reset.
     - The logic bench's losses during the walk and during the trim search (exist, pass).
   * - R15
     - The CI substitute could not show lock with this detector, because its behavioural ring had equal stage delays.
     - Medium
     - The behavioural ring carries stage 1's lag against detune and each stage's measured difference and common-mode ripple, the model keeps the ring's and the detector's offsets apart, and the ten-cycle run starts once slow and once fast.
     - The loop bench's settling run on the fitted behavioural ring and its two ten-cycle runs (exist). With the injection phase detector both ten-cycle runs correct at every corner, and the settling run locks at tt and ff but not at ss, where its detector reads the blend about 5 ps beyond the fit's threshold (``lock_corners`` pending at ss, CI run of commit e59814c).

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
     - A current-mode latch on the blend of stages 1 and 2, clocked from the receiver output, with a hold latch on the blend of stages 2 and 3, cascoded tails and an 8-bit trim. It is in the top level.
     - ``centred_offset`` at every corner and both input ends (exists, met: 0.69 to 3.04 input degrees), ``sampler_offset`` (exists, pending: 5.2 to 22.3 degrees untrimmed), ``centred_drift`` (exists, pending: met where measured, up to 29.3 degrees at tt and 1.2 GHz, no figure at ff and 1.6 GHz), all from the CI run of commit e59814c, and ``lock_corners`` (exists, pending at ss).
   * - C2
     - A CMOS phase buffer in a detector path drifts 140 to 230 ps at ss, and the buffer moves about 750 ps/V with the supply.
     - High
     - No CMOS buffer in the detector's data or clock path (the detector's enable comes from TAP2 but its decision is held by a latch on the ring's own stages), and a phase buffer with a DC-coupled input pair. Its delay is 375.7 ps at ss against 250.
     - ``buffer_supply`` (exists, met: 77.5, 92.6 and 58.3 ps/V), ``ring_supply`` (exists, met: 3.23, 2.92 and 4.61 MHz/V), ``buffer_delay`` (exists, pending at ss), all from the CI run of commit e59814c, ``centred_drift`` (exists, pending) and ``ripple_jitter`` (not built yet).
   * - C3
     - The clock-present signal read the clock as absent while the ring was locked, because the presence flops raced a replica of the receiver output against blends of their clock.
     - High
     - Presence from a CML divide-by-two and a TSPC chain to divide by 64, counted on both edges on REFCLK, and slips from a Gray count of the input divided by four sampled on two phase taps. The logic does this now. The circuit is designed, and a matched pair of flops now clocks both Gray bits, so the kept slip tap flags no slip, but the presence count read one wrong at ss and 1.6 GHz and the divide-by-two stops at ff and 125 C, and it has not been run with the injection phase detector's top level, so it is not in the top level yet.
     - The logic bench's ``presence_refclk``, ``single_slip``, ``relock_positions`` and ``gray_drift`` cases (exist, pass). A presence and slip row on the sampler bench (not yet in the configuration, it comes with the circuit; ``presence_circuit`` in ``signoff/pending``).
   * - C4
     - VCTRL cannot hold through a long loss, and the hold figure came from a 50 ns window at the solver's noise floor.
     - Medium
     - After a loss of over 10 us the logic reruns the fine step and the centring, and a hold bench measures VCTRL's drift over 25 us with the pump closed.
     - The ``pump_hold`` row of the ``hold`` bench at every corner (exists, met, CI run of commit e59814c). The logic bench's ``long_loss_recentring`` case (exists, passes).
   * - C5
     - Centring read an unsettled trim, and the flop's first decision lay 1.4 to 3.4 ps from every later one.
     - Medium
     - The logic discards the detector's decisions for 64 divided cycles (over 1 us) after each trim step, and the injection phase detector's trim settles within 10 ns.
     - The logic bench's ``trim_settling`` case (exists, passes). The ``trim_settling`` row of the sampler bench (exists, met: 2.5 to 10 ns at every corner and input end, CI run of commit e59814c).
   * - C6
     - CI took 238 to 243 core-minutes against 150.
     - High
     - The substitute runs at every corner, tt included, its ten-cycle runs hold one pump window after a held settle, the unused block testbenches left sign-off, and each bench prints its CPU against the architecture's budget table.
     - Each bench's printed CPU and the CI time, total CPU and core count in the README (exist; ``ci_budget`` pending, because the sampler, model and loop benches still exceed their lines, CI run of commit e59814c).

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
     - The sampler bench (untrimmed offset of 5.2 to 22.3 input degrees, carried by the trim, and the centred offset within 3.1 degrees at every corner and input end, CI run of commit e59814c).
   * - R17
     - The presence count sat on its threshold with one edge counted in 16 REFCLK cycles.
     - High
     - Both edges of the divided clock are counted, over a sliding 16-cycle window.
     - The logic bench's ``presence_refclk`` case at 1.2 and 1.6 GHz with REFCLK 100 ppm fast and slow (exists, passes).
   * - R18
     - An undriven receiver could rest at its own offset and let the presence divider run by itself.
     - Medium
     - A deliberate offset in the receiver's input bias, and keepers in the divider chain. Designed, with an offset of 10.9 to 14.9 mV over the corners, but two of 10 mismatch samples rested only 104 and 116 mV from balance; twice the input pair's area gave 343 mV but slowed the receiver so that the divider stopped at ss, so it was withdrawn; not in the top level yet.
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
     - The CI time and each bench's CPU in the README (exist; ``ci_budget`` pending, CI run of commit e59814c).
   * - R21
     - Power-up left VCTRL at VDD, where the ring cannot start, and nothing took the logic's PRESET.
     - High
     - A divider that PRESET switches onto VCTRL, in the pump.
     - The ``startup`` row (exists, met, CI run of commit d0a2b22).
