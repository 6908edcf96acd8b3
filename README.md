# Alnyx

Alnyx is a receive-side clock IP for a die-to-die link on SKY130. It takes the forwarded clock of 1.2 to 1.6 GHz and injects it at the tail of the first stage of a four-stage replica-biased differential ring. Through injection locking the ring divides by four and delivers eight phases, 45 degrees apart, at 300 to 400 MHz for an eight-way deserializer. A bang-bang frequency-tracking loop keeps the ring centred in its narrow lock range, logic calibrates its band, and a phase interpolator makes one lane's sampling clock.

```
                  +---------+  rxp   +--------------------------------+ S1..S4  +------------+
 CKP/CKN --50R--> | cml_rx  |------->| ring: 4 replica-biased stages  |-------->| 8 x clkbuf |--> PH0..PH7
                  | AC, 100R|  vcm   | injector on stage 1, dummies   |         | input pair |
 IBIAS ---------> | limiter |------->| on 2..4, 3-bit MIM bank, LVT   |         +------------+
                  +---------+        | loads, folded-cascode replica  |              | TAP outputs
                    |     |          +--------------------------------+              v
                    |     | rxp/rxn        ^ VCTRL       | S1..S3, VBN       +-------------+
                    |     |                |             v                   | div8 (TAP2) |
                    |     |                |      +------------------+       +-------------+
                    |     +----------------|----->| ipd: CML latch on|<-- TAP2 enable | WIN
                    |                      |      | blend of S1, S2, |<-- TRIM        |
                    |   nbias       +--------------+ hold on S2, S3  |               |
                    +-------------->| charge_pump  |<-----------------+ SAMPLE       |
                                    | FORCE, FDIR  |<--------------------------------+
                                    | 5 pF to VDD  |
                                    +--------------+
```

The calibration logic in `logic/` (synthesisable SystemVerilog, top `alnyx_ctrl`) drives BAND, INJ_EN, HOLD, FORCE, FDIR, ICP and TRIM from the 100 MHz REFCLK and the divided ring, and reads SAMPLE, the presence clock PRESCK (the receiver's clock divided by 64) and the slip samples SLIPA and SLIPB (a Gray count of the input divided by four, sampled on two phase taps). The tracking detector is the injection phase detector (`circuits/ipd.spice`): a CML latch whose data is an equal blend of stage 1's and stage 2's outputs, clocked from the receiver's output, with a hold latch clocked by the blend of stages 2 and 3 and an enable from TAP2, so its decision is the injection phase itself. Its 8-bit trim steers the blend's current between the two stages. The top level does not yet give the logic's presence inputs: it still carries the three presence flops (PRESENT_A, PRESENT_B and QUARTER), because the divided-clock presence circuit has not yet been run with this top level (`signoff/pending`, and the design note on the injection phase detector's integration). The logic is described in `doc/logic.md`, the loop model in `doc/model.md`, and the product in `doc/datasheet.md`.

## Results

Every figure below comes from the clean-clone CI run of commit a0593a5 (`bash .ci/run`, which ends in `signoff run signoff/alnyx.toml`), unless its row says otherwise. Figures marked schematic come from transistor runs of the schematic with estimated wire loads, because no layout is drawn yet. Figures marked model come from the sampled loop model, fitted at each corner to transistor block runs that the same bench makes. Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C).

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| `input_range_low`, lowest input reached (GHz) | 1.2 max | below 0.44 | below 0.44 | 0.74 | schematic | met |
| `input_range_high`, highest input reached (GHz) | 1.6 min | 4.54 | 3.36 | 6.47 | schematic | met |
| `band_overlap`, smallest adjacent overlap (%) | 3 min | 55.4 | 24.8 | 89.1 | schematic | met |
| `band_hold`, band held over temperature and supply (%) | 0 min | 10.2 | 5.8 | 3.9 | schematic | met |
| `ring_supply`, 10 MHz ripple at stage 1 (MHz/V) | 10 max | 26.2 | 4.2 | 18.2 | schematic | pending |
| `lock_range` at 1.6 / 1.2 GHz (%) | 2 min | | 8.4 / 12.4 | | schematic | met at ss, its corner |
| `lock_typical`, whole-transistor loop locks | 1 | 1 | | | schematic | met |
| `lock_corners` | 1 | 1 (whole loop) | 0 (substitute) | 0 (substitute) | schematic | pending |
| `model_agreement`, 45 degree phase step (%) | 20 max | 11.1 | 11.9 | 8.9 | schematic and model | met |
| `tracking_lock` (us) | 2 max | 2.32 | 1.38 | 3.84 | model | pending |
| `tracking_bandwidth` (MHz) | 2 max | 0.280 | 0.125 | 0.389 | model | met |
| `random_jitter`, estimate (ps rms) | 8 max (6 stretch) | 3.41 | 4.32 | 2.46 | model with schematic noise | met |
| `lock_asymmetry` | 1 | 1 | 1 | 1 | model against schematic | met |
| `power`, loop and eight buffers at 1.6 GHz (mW) | 10 max | 5.61 | | | schematic | met |
| `sampler_offset` at 1.6 / 1.2 GHz (input degrees) | 10 max | 20.5 / 10.1 | 20.6 / 32.0 | 188 / no figure | schematic | pending |
| `centred_offset` at 1.6 / 1.2 GHz (input degrees) | 10 max | 0.22 / 0.18 | 0.0 / 0.34 | 1.42 / no figure | schematic | pending |
| `centred_drift` at 1.6 / 1.2 GHz (input degrees) | 30 max | no figure | no figure | no figure | schematic | pending |
| `logic_bench`, failed checks | 0 | 0 | | | RTL on the model | met |
| `logic_reset`, unknown outputs after reset | 0 | 0 | | | RTL | met |
| `logic_area`, logic mapped to sky130_fd_sc_hd (um2) | 10,000 max | 20,840 | | | Yosys mapping at tt, before placement | pending |
| `pump_hold`, ring frequency change over 10 us with the pump closed (%) | 0.1 max | 4.1e-5 | 8.6e-5 | 7.5e-5 | schematic | met |

The closed loop at tt started from the model's calibration (band 4, trim 137, VCTRL 0.3% fast of the calibrated 0.7731 V, 45 degrees off) and held lock over the last 300 ns of its 2.4 us run: the injection phase spread 0.39 degrees, VCTRL moved 0.31 mV peak to peak, and the sampler toggled 70 times. The injection phase settled within 5 ns, and VCTRL within 0.25 mV of its final mean after 1481 ns. VCTRL settled about 1 mV above the calibrated centre, so the whole deck's tracking point lies about 0.2% slow of the model's centre. The ring gain at the centre was 761 MHz/V. Power in that run was 5.65 mW, and the presence samplers disagreed at every PH4 edge with the clock and agreed without it. The closed-loop run took 2845 s of CPU and the whole loop bench 3344 s.

At ss and ff the loop bench ran the substitute. The settling run on the fitted behavioural ring locked at both, with VCTRL settled after 312 ns at ss and 396 ns at ff, 0.13% and 0.11% fast of the centre. The ten-cycle runs on the whole deck showed one PH edge per four input cycles on every output, but their single packets moved VCTRL the same way from both starts: down at ss (-43.9 uV from the slow start, right, and -9.2 uV from the fast start, wrong) and up at ff (+71.3 uV from both starts, the slow start's wrong). The whole deck's flip with the model's trim code therefore lies more than 0.3% fast of the centre at ss and more than 0.3% slow at ff, and `loop.locked` is 0 there. The design note on the ten-cycle runs gives the whole deck's flip against the model's and what was tried.

The `sampler` rows come from the sampler bench. Centring puts the settling point within 1.5 input degrees of the lock centre wherever the tracking flop's trim acts. At ff and 1.2 GHz it does not act, because the flop's blend legs are too fast for a 300 MHz clock there, so that corner has no offset figures. No corner gives a drift figure, because with the code found at the corner the settling point leaves the lock range at one temperature extreme: at ss the ring's lag at the sampler inputs moves by 15 to 34 ps from 125 to -40 C, against a detector gain of 1.1 to 2.0 ps per % of detune. The trim step was 1.47, 1.26 and 1.76 input degrees at 1.6 GHz at tt, ss and ff, and 1.44 and 1.21 at tt and ss at 1.2 GHz. The bench's presence scan showed that PRESENT_A and PRESENT_B read alike inside the lock range at tt and 1.2 GHz and at ff and 1.6 GHz, so the clock-present signal fails there; that is listed in `signoff/pending`.

The pump runs at 1.5 times its first current (about 116 nA at code 1 at tt), re-sized for the low-threshold ring. `tracking_lock` is still missed at tt and ff: at this detector's slope the sampler's noise makes the settled loop wander by about a degree over a microsecond, and the lock time often times that wander. At tt it was met on the previous pump (1.86 us in the CI run of commit 4a839db), and pump currents of 1, 1.5 and 2 times the first sizing all leave some noise seeds over 2 us (the design note on the tracking lock and the dither).

Both faults were caught. The logic fault (the loss detector armed from reset) failed `logic_bench`. The circuit fault (the sampler's outputs swapped into the pump) reversed the pump sign that the model bench measures. At every corner and both input ends the model's loop then walked to a lock edge and did not track, so the bench gave the tracking lock only as its 6 us bound and printed no tracking bandwidth, which failed `tracking_bandwidth`. The model now counts a tracking run as settled only where the sampler toggles as the logic's LOCKED rule asks and the loop then holds lock for twice a walk across the lock width; before that, a reversed loop still passed as settled at tt and ss.

Figures that are not met yet, and parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

### The whole-transistor loop at every corner

CI closes the whole-transistor loop at tt, where the substitute's ten-cycle runs do not yet show a correction from both sides, and runs the substitute at ss and ff. `make loop-corners` closes the whole loop at every corner. It has not been run on the present circuits at ss and ff. On the previous circuits (the first ring with pfet_01v8 loads and the 3-bit sampler trim, commit 9950c4a, started 0.3% slow of the centre with the trim at mid code), the loop bench gave these results:

| Corner | Locked | Settling (ns) | CPU of the closed-loop run (s) | Run |
|---|---|---|---|---|
| ss | yes | 381 | 1591 | `ALNYX_WHOLE_LOOP=1 signoff sim signoff/alnyx.toml loop --corner ss` |
| ff | no: the sampler never toggled and the pump drove the ring 1.8% fast, out of lock | | 2984 | `benches/loop.py loop` with signoff's ff header and no time limit |

### CI time

The clean-clone run of `bash .ci/run` at commit a0593a5 took 4217 s on this machine's 8 cores and 236 core-minutes of CPU (user and system time of all its children, from the script's `times`), against the 150 core-minutes that would let it finish within 120 minutes on 2 cores. One more single-threaded simulation of other work ran beside it for most of the run. That miss is listed as `ci_budget` in `signoff/pending`. Each bench's CPU in that run:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop (s) | 3344 (whole-transistor loop) | 549 (substitute) | 713 (substitute) |
| sampler, 1.6 / 1.2 GHz (s) | 880 / 1102 | 589 / 718 | 926 / 674 |
| model (s) | 490 | 485 | 569 |
| ring (s) | 252 | 206 | 268 |
| power (s) | 209 | | |
| lockrange, 1.6 / 1.2 GHz (s) | | 234 / 273 | |
| hold (s) | 22 | 21 | 34 |
| logic (s) | 84 | | |
| circuit fault, model bench (s) | 439 | 455 | 516 |
| logic fault, logic bench (s) | 75 | | |

The ten-cycle runs around one pump window cut the substitute from 967 and 1293 s at ss and ff (CI run of commit bc94d3f) to 549 and 713 s, and the block testbenches, which hold no row, left sign-off. The loop bench at tt (3344 s, of which 2845 s for the 2.4 us whole-transistor loop) still exceeds the 30 minutes a corner that every bench must hold to, and the sampler bench takes 1300 to 1980 s a corner for its two input ends, against the 500 s a corner of its line. The README's main command, `make loop`, runs the same bench as CI at tt, which took 3344 s of CPU on one core in that run, not the 15 minutes that the plan asks for, because the substitute does not yet lock at tt.

![Lock transient at tt](doc/lock_transient.png)

![Ring tuning](doc/tuning.png)

![Added phase noise by source](doc/phase_noise.png)

The three plots were drawn from the output files of the CI run of commit bc94d3f, whose circuits and figures are those of this run, by `benches/plot_lock.py`, `benches/plot_tuning.py` and `benches/plot_noise.py`. The phase noise is a model estimate from the ring's impulse sensitivity and .noise runs of the schematic, because ngspice has no periodic noise analysis. Its total leaves out the tracking loop's dither (1.28 ps at tt and 1.6 GHz), which `random_jitter` adds in root-sum-square.

## Getting started

You need this machine's kind of tools: ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Python 3.11, GNU make, Icarus Verilog, Verilator, Yosys, and the sign-off command `signoff`, which the project needs and does not ship. Only a verdict of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, install the Python packages and run the main job, which fits the model at the typical corner, compares it with the transistors on a phase step, closes the whole-transistor loop there from the model's calibration, prints its progress and figures and writes `doc/lock_transient.png` (3344 s of CPU in the CI run of commit a0593a5):

```
python3 -m pip install -r requirements.txt && make loop
```

Run the tests, which are the pytest suite and then `signoff run` on every configuration in `signoff/`:

```
bash .ci/run
```

`.ci/run` installs what it uses and calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and `alnyx.spice`, the level above |
| `circuits/behavioural/` | the fitted behavioural ring of the loop bench's substitute runs (`ring_fitted.spice`) |
| `benches/` | the bench scripts that `signoff` runs, block testbench decks, and the plot generators |
| `alnyx/` | measurement code, the loop model (`model.py`), its bench (`modelbench.py`), the noise estimate, the lock-edge and sampler searches |
| `logic/` | the calibration logic in SystemVerilog and its Makefile |
| `tests/` | pytest tests, the logic's cocotb bench (`tests/logic/`), the planted faults (`tests/faults/`) and the inputs the tests use (`tests/cases/`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, design notes and plots |

## Make targets

| Target | What it runs |
|---|---|
| `make loop` | the loop bench at tt as CI runs it, printing its progress: the model fit, the phase-step comparison, the settling run and the two ten-cycle runs, then the settling run's lock transient in `build/lock_transient_settling.png` |
| `make loop-corners` | the loop bench at tt, ss and ff with the whole-transistor loop at every corner, outside CI, each in `build/signoff/whole_loop_CORNER`, then `doc/lock_transient.png` from the tt run |
| `make ring` | the ring tuning bench at tt, and its curves in `build/tuning_tt.png` |
| `make model` | the model bench at tt |
| `make lockrange` | the lock-range bench at ss |
| `make power` | the loop's supply power at tt |
| `make sampler` | the sampler bench at tt |
| `make sampler-grid` | the sampler bench at every corner and at -40, 27 and 125 C, outside CI |
| `make hold` | the pump hold bench at ss |
| `make tb-BLOCK` | one block's testbench in plain ngspice with the kit's tt models, outside sign-off (BLOCK is cml_rx, ring, bbpd, ipd, charge_pump, div8 or clkbuf) |
| `make logic` | Verilator lint and Yosys synthesis of the logic (`make -C logic area` gives its mapped area) |
| `make unit` | the pytest suite |
| `make test` | the pytest suite, the logic build, then `signoff run signoff/alnyx.toml` at every corner |

The block testbenches hold no row, so `signoff run` does not run them. The behavioural stand-ins of every block and `make loop-behavioural` were removed, because their operating point no longer solved and no bench needs them.

## Wire loads

Every ring node and inter-block net carries an explicit capacitor for its estimated route, at 0.15 fF per um of estimated length. The estimate is given beside each capacitor.

## The benches

The loop bench (`benches/loop.py loop`) first fits the loop model at its corner from block runs on reduced decks (`alnyx/modelbench.py`) and runs the model's calibration at 1.6 GHz: band search, fine step, centring with the trim search, and the closing count. It then compares model and transistors on a 45 degree step of the input phase. The transistor run holds the ring, its receiver and its eight loaded buffers at the calibrated band and VCTRL, and reads the injection phase at both crossings of all four stages, eight times a ring cycle, skipping the two input periods that the step shortens. The model takes the same step from the same centre with the pump held, as does the transistor run. `agreement_pct` is the rms difference of the two responses, each scaled to its settled step, over two time constants of the transistor response.

At every corner the bench then runs the substitute of the specification (`alnyx/substitute.py`). The settling run keeps the receiver, the injection phase detector, the divider and the pump as transistors and replaces the ring and its buffers with `circuits/behavioural/ring_fitted.spice`. That ring follows Adler's equation with the corner's band curve, injection shift and half lock range from the model fit. Its stages are driven through 100 ohm with each stage's difference and common-mode ripple as the lock run shaped them, because the detector's blend pairs follow the ring's common-mode ripple (design note on the detector and the stages' common mode). The run starts from the model's calibration (its band and trim code, and VCTRL 0.3% fast of its centre, 45 input degrees off) and is judged by the lock and settling criteria of the whole loop: over its last 300 ns every PH output has one rising edge per four input cycles, the injection phase stays within 10 degrees of its mean, VCTRL moves less than 2 mV peak to peak and the detector toggles. Two ten-cycle runs then start the whole deck in lock 0.3% slow and 0.3% fast of the calibrated centre and hold the pump for three injection time constants (at least 30 ns), then run ten input cycles around the first pump window. Each must show one PH edge per four input cycles and one packet that moves VCTRL the correcting way, by at least half the model's packet. `loop.locked` is 1 only where the settling run locks and both ten-cycle runs pass.

`ALNYX_WHOLE_LOOP=1` closes the whole-transistor loop instead, from the same presets, for 2.4 us at 50 time steps an input cycle, with the pump held for the first 2 ns. `make loop-corners` runs it at every corner, outside CI, and draws `doc/lock_transient.png` from the tt run.

The power bench (`benches/loop.py power`) finds the band and VCTRL for 400 MHz from free runs of the ring with its receiver and buffers, starts the whole deck there, and averages its supply power over four divided cycles after 20 ns in lock with the pump released.

The model bench (`benches/model_run.py`) makes the block runs that fit the model at its corner, checks the direction of the lock-range asymmetry on held transistor plateaus, estimates the added random jitter from the ring's impulse sensitivity and .noise runs, and runs the model's calibration and tracking at 1.2 and 1.6 GHz from both start sides. The random jitter adds the tracking loop's own dither, taken from 100 us of the model's tracking with the sampler's noise, to the noise sources. A tracking run counts as settled only if the sampler toggles as the logic's LOCKED rule asks and the loop then holds lock, with no slip, for twice the time of a walk across the measured lock width. The model is described in `doc/model.md`.

The lock-range bench (`benches/lockrange.py`) finds both lock edges at 200 mVpp with VCTRL held, from staircases of held plateaus on the reduced deck, at each input end, and brackets each edge to 0.4% with two refining points. A plateau slips when its unwrapped injection phase spans 180 degrees or more, or when one ring period spans two input periods more or fewer than four.

The sampler bench (`benches/sampler.py`) measures the injection phase detector on the reduced deck, one input end a run. A band search and a free-running staircase give the VCTRL at which the ring runs at a quarter of the input. Surveys of held plateaus walk out from there at mid code until a plateau slips, and Adler's curve fitted to the injection phase of the plateaus that hold gives the lock centre and half width. A plateau holds when it does not slip and its injection phase moves 8 input degrees or less over its hold, and every plateau beyond one that slipped on the same side is left out. At the centre the bench holds codes 0, 64, 127, 128, 191, 192 and 255, ramps the trim one code a ring cycle across the flip, and holds five codes two apart around the ramp's change. The detector's aperture is the blend timing where the held codes' SAMPLE changes, and the nearer code is the centring code. The untrimmed offset is the flip at mid code from the survey's blend timing, read on the Adler curve, and the centred offset is the centring code's residual over the gain. The trim step is the largest step of the stage-1-to-blend time over the held codes, adjacent or two apart, and the settling time comes from the detector alone on sine drives stepping its code 127 to 128, 128 to 0 and 0 to 255. At the corner's other temperature extreme (-40 C at ss, 125 C at ff, both at tt) the bench finds the free-running VCTRL again, holds plateaus with the centring code, and reads the aperture there from held codes, which gives the drift. `make sampler-grid` runs every corner at -40, 27 and 125 C. The design note on the sampler bench gives the method in full.

The ring bench (`benches/ring.py`) runs the ring with its receiver, bias and eight loaded phase buffers, with VCTRL from the bench at 0.60, 0.85 and 1.10 V for every band, and takes the frequency at stage 1's differential crossings once it has settled. The ring depends on VDD minus VCTRL, so holding a band from 1.71 to 1.89 V needs the wide range. It reports the input range that the bands cover, the smallest overlap of adjacent bands between 300 and 400 MHz, the gain at each band's mid-range, and the frequency deviation under 20 mV of 10 MHz supply ripple with VCTRL on a 5 pF capacitor to VDD and the set band bits driven from the rippling supply, as the logic's outputs are. That deviation is taken at stage 1's crossings, and the figure at PH0 is printed beside it. The same ripple run gives the phase buffer's delay from stage 1 to PH0 and its slope with the supply, which the rows buffer_delay and buffer_supply hold. The bench also checks that the band chosen for 300 or 400 MHz still reaches it at -40 and 125 C and at 1.71 and 1.89 V. A point slower than 286 MHz is kept as an upper bound, so the lowest input and the overlap are bounds on the safe side.

The hold bench (`benches/hold.py`) holds the charge pump closed for 25 us with its filter and the whole ring on VCTRL, takes the largest drift of VCTRL over any 10 us after the first 2 us, and converts it to a share of the ring frequency with the ring gain that it measures first from a free-running staircase of the reduced deck. The pump_hold row holds it to the architecture's 0.1%. The kit's MOSFET models carry no gate leakage, so the drift comes from the pump's junctions and switches alone.

The logic bench (`benches/logic.py`) runs the reset test and the cocotb bench of the logic around the loop model on Icarus, as described in `doc/logic.md`, and prints the logic's area mapped by Yosys to the kit's sky130_fd_sc_hd cells at tt, before placement.
