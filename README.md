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
                                    | PRESET       |
                                    | 5 pF to VDD  |
                                    +--------------+
```

The calibration logic in `logic/` (synthesisable SystemVerilog, top `alnyx_ctrl`) drives BAND, INJ_EN, HOLD, FORCE, FDIR, PRESET, ICP and TRIM from the 100 MHz REFCLK and the divided ring, and reads SAMPLE, the presence clock PRESCK (the receiver's clock divided by 64) and the slip samples SLIPA and SLIPB (a Gray count of the input divided by four, sampled on two phase taps). The tracking detector is the injection phase detector (`circuits/ipd.spice`): a CML latch whose data is an equal blend of stage 1's and stage 2's outputs, clocked from the receiver's output, with a hold latch clocked by the blend of stages 2 and 3 and an enable from TAP2, so its decision is the injection phase itself. Its 8-bit trim steers the blend's current between the two stages. The top level does not yet give the logic's presence inputs: it still carries the three presence flops (PRESENT_A, PRESENT_B and QUARTER), because the divided-clock presence circuit has not yet been run with this top level (`signoff/pending`, and the design note on the injection phase detector's integration). The logic is described in `doc/logic.md`, the loop model in `doc/model.md`, and the product in `doc/datasheet.md`.

## Results

Every figure below comes from the clean-clone CI run of commit a13efab (`bash .ci/run`, which ends in `signoff run signoff/alnyx.toml`), unless its row says otherwise. Figures marked schematic come from transistor runs of the schematic with estimated wire loads, because no layout is drawn yet. Figures marked model come from the sampled loop model, fitted at each corner to transistor block runs that the same bench makes. Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C). Where a row is read at both input ends, the figures are given at 1.6 / 1.2 GHz.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| `input_range_low`, lowest input reached (GHz) | 1.2 max | 0.44 | 0.30 | 0.78 | schematic | met |
| `input_range_high`, highest input reached (GHz) | 1.6 min | 4.44 | 3.29 | 6.31 | schematic | met |
| `band_overlap`, smallest adjacent overlap (%) | 3 min | 35.1 | 26.1 | 83.9 | schematic | met |
| `band_hold`, band held over temperature and supply (%) | 0 min | 16.6 | 7.6 | 5.3 | schematic | met |
| `ring_supply`, 10 MHz ripple at stage 1 (MHz/V) | 10 max | 3.23 | 2.92 | 4.61 | schematic | met |
| `buffer_supply`, phase buffer delay under 10 MHz ripple (ps/V) | 150 max | 77.5 | 92.6 | 58.3 | schematic | met |
| `buffer_delay`, phase buffer delay, stage 1 to PH0 (ps) | 250 max at ss | 278.5 | 375.7 | 207.1 | schematic | pending |
| `lock_range` (%) | 2 min (4 stretch) | | 8.8 / 12.8 | | schematic | met at ss, its corner |
| `startup`, VCTRL in range and the ring running after power-up | 1 | 1 | 1 | 1 | schematic | met |
| `lock_typical`, the loop locks at tt | 1 | 1 | | | schematic (substitute) | met |
| `lock_corners` | 1 | 1 | 0 | 1 | schematic (substitute) | pending |
| `model_agreement`, 45 degree phase step (%) | 20 max | 9.4 | 11.1 | 7.5 | schematic and model | met |
| `tracking_lock` (us) | 2 max | 0.68 / 0.56 | 0.60 / 0.83 | 0.44 / 0.37 | model | met |
| `tracking_bandwidth` (MHz) | 2 max | 0.379 / 0.365 | 0.169 / 0.220 | 0.963 / 0.796 | model | met |
| `random_jitter`, estimate (ps rms) | 8 max (6 stretch) | 4.45 / 4.09 | 5.61 / 4.62 | 1.68 / 1.98 | model with schematic noise | met |
| `lock_asymmetry` | 1 | 1 | 1 | 1 | model against schematic | met |
| `power`, loop and eight buffers at 1.6 GHz (mW) | 10 max | 9.62 | | | schematic | met |
| `sampler_offset`, untrimmed (input degrees) | 10 max | 18.6 / 15.1 | 5.2 / 22.3 | 15.4 / none | schematic | pending |
| `centred_offset` (input degrees) | 10 max | 1.20 / 1.62 | 0.69 / 1.30 | 1.28 / 3.04 | schematic | met |
| `centred_drift` (input degrees) | 30 max | 20.0 / 29.3 | 0.82 / 1.30 | none / 3.04 | schematic | pending |
| `trim_step` (input degrees) | 5 max | 1.73 / 1.73 | 1.38 / 1.51 | 2.18 / 5.52 | schematic | pending |
| `trim_settling` (ns) | 200 max | 5.0 / 6.7 | 10 / 10 | 2.5 / 3.3 | schematic | met |
| `pump_hold`, ring frequency change over 10 us with the pump closed (%) | 0.1 max | 1.6e-6 | 4.4e-3 | 1.6e-4 | schematic | met |
| `logic_bench`, failed checks | 0 | 0 | | | RTL on the model | met |
| `logic_reset`, unknown outputs after reset | 0 | 0 | | | RTL | met |
| `logic_area`, logic mapped to sky130_fd_sc_hd (um2) | 10,000 max | 20,840 | | | Yosys mapping at tt, before placement | pending |

The charge pump presets VCTRL through a divider that the logic's PRESET switches onto it, to 0.810, 0.775 and 0.849 V at tt, ss and ff (the model bench's preset deck). The model bench surveys every band at that level, as the band search does, so calibration picks band 3 at tt, band 1 at ss and band 6 at ff at 1.6 GHz. The startup bench powers the top level up from 0 V with the logic's reset codes, and the ring runs with VCTRL at 0.853 to 0.892 V after the 10 ns ramp at every corner and its other temperature extreme, and at 0.830 V after the 1 us ramp at tt. `make startup-grid` ran the 1 us ramp at the other four points too, and the ring ran in every one, with VCTRL at 0.784 to 0.874 V (schematic, with the circuits and bench of commit d0a2b22, which this run's match). Without the divider VCTRL stayed within 15 mV of VDD and the ring never started (design note on power-up leaving VCTRL at VDD).

The loop bench runs the specification's substitute at every corner (the settling run on the fitted behavioural ring, then two ten-cycle runs on the whole deck). At tt the settling run locked 331 ns after the start, 0.07% fast of the model's centre, with the injection phase spread over 0.16 degrees and VCTRL moving 0.10 mV peak to peak. Both ten-cycle runs corrected, by -55.5 uV from 0.3% slow and +54.9 uV from 0.3% fast, against the model's -56.2 and +55.3 uV, so `loop.locked` is 1 and both `lock_typical` and `lock_corners` are met there. At ff, now in band 6, the settling run locked and both ten-cycle runs corrected (VCTRL settled after 46 ns, 0.25% fast of the centre, and packets of -69.3 and +70.9 uV against the model's -71.8 and +70.8 uV). At ss both ten-cycle runs corrected (-44.3 and +42.5 uV, against the model's -45.0 and +43.4 uV), but in the settling run the detector never toggled: VCTRL slewed through the centre for the whole run and ended 0.03% slow of it, because the detector there read a blend lag of +48.0 ps as early, while the fit's threshold is +43.2 ps. The cause is not isolated (design note on the detector and the stages' common mode).

The sampler bench centres the detector within 3.1 input degrees at every corner and input end with centring codes of 119 to 151, and its trim settles within 10 ns. Three of its rows stay open. The untrimmed offset misses 10 degrees at five of six points, because the blend crosses later in input degrees as the input slows, and the trim carries it. At ff and 1.6 GHz there is no drift figure, because at 125 C the held codes did not bracket the aperture's change. At ff and 1.2 GHz the trim steps by up to 5.5 input degrees a code near the centring code, where the blend pairs hand over from stage 1 to stage 2. At tt and 1.2 GHz the drift of 29.3 degrees at -40 C keeps 0.7 degrees of margin.

The phase buffers now sense each stage with a DC-coupled input pair, so their delay moves by 58 to 93 ps/V under 10 MHz ripple (it moved by about 750 ps/V before), and with one ring node's band bank on the replica half-stage `ring_supply` is met at every corner. The buffer's delay is 375.7 ps at ss against 250, which stays pending after about 35 recorded attempts (design note on the buffer's delay at the slow corner).

Both faults were caught. The logic fault (the loss detector armed from reset) failed `logic_bench` with one failed check. The circuit fault (the detector's outputs swapped into the pump) reversed the pump sign that the model bench measures, so at every corner the model's loop walked to a lock edge and did not track: the bench gave the tracking lock only as its 6 us bound and printed no tracking bandwidth, which failed `tracking_bandwidth`.

Figures that are not met yet, and parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

### The whole-transistor loop at every corner

`make loop-corners` closes the whole-transistor loop at every corner, outside CI. At tt it was run on commit 653f527, whose circuits are those of the CI run (`ALNYX_WHOLE_LOOP=1 signoff sim signoff/alnyx.toml loop --corner tt`). From the model's calibration (band 3, trim 146, VCTRL 0.3% fast of the calibrated 0.7831 V, 60 degrees off at the start) the loop locked: over the last 300 ns of its 2.4 us run the injection phase spread 0.09 degrees and VCTRL moved 0.12 mV peak to peak, while the detector toggled. The injection phase settled within 5 ns and VCTRL within 0.25 mV of its final mean after 421 ns. The ring gain at the centre was 815 MHz/V and the power 9.63 mW. The closed-loop run took 2546 s of CPU and the whole bench 3108 s. `doc/lock_transient.png` is drawn from that run. At ss, run on commit f581796 with the same circuits, the whole-transistor loop locked too, from band 1, trim 134 and VCTRL 0.3% fast of the calibrated 0.8071 V, 56 degrees off at the start: the injection phase settled within 2 ns and VCTRL after 1101 ns, and over the last 300 ns the phase spread 0.09 degrees and VCTRL moved 0.12 mV peak to peak while the detector toggled. The power there was 7.78 mW, and the closed-loop run took 1768 s of CPU (2222 s the whole bench). So the whole loop locks at ss, where the substitute's settling run does not (`lock_corners`). The whole loop at ff was started on the same commit but had not finished when these figures were written, so it has no result here. These runs predate the pump's preset divider and the band survey at the measured preset, and they have not been repeated since.

### CI time

The clean-clone run of `bash .ci/run` at commit a13efab took 2342 s on this machine's 8 cores and 214.7 core-minutes of CPU (user and system time of all its children, from the script's `times`), against the 150 core-minutes that would let it finish within 120 minutes on 2 cores, so `ci_budget` stays pending. Nothing else ran beside it. The clone lay beside the project's folder, so `signoff run` compared the lock, which passed. The sampler bench (4143 s for all corners against its line of 1,500), the model bench (2323 s against 900), the loop bench (2502 s against 1,500), the power, lock-range and hold benches together (923 s against the 700 of power, lock range and block testbenches) and the two faults (1970 s, 1907 of them the circuit fault's model bench, against 1,000) are over their lines of the architecture's budget table; the ring (509 s against 600) and logic (64 s against 150) benches are within theirs. The ring and lock-range benches, whose decks have not changed since the CI run of commit e59814c, took 509 and 612 s here, 574 and 801 s in the CI run of commit d0a2b22 and 503 and 509 s in that of e59814c, so the machine's load moves a bench's CPU by up to a half between runs. The power-up bench took 410 s, for which the budget table has no line. Each bench's CPU in that run:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop, substitute (s) | 804 | 693 | 1005 |
| sampler, 1.6 / 1.2 GHz (s) | 859 / 913 | 443 / 541 | 658 / 729 |
| model (s) | 718 | 700 | 906 |
| startup (s) | 213 | 50 | 147 |
| ring (s) | 171 | 134 | 204 |
| power (s) | 222 | | |
| lockrange, 1.6 / 1.2 GHz (s) | | 263 / 349 | |
| hold (s) | 29 | 24 | 36 |
| logic (s) | 64 | | |
| circuit fault, model bench (s) | 599 | 573 | 735 |
| logic fault, logic bench (s) | 63 | | |

The main command, `make loop`, runs the same loop bench as CI at tt. It took 804 s of CPU in that run, beside the rest of CI, and 649 s, within 15 minutes, in a run of the same bench on the same circuits with five other simulations beside it.

![Lock transient at tt](doc/lock_transient.png)

![Ring tuning](doc/tuning.png)

![Added phase noise by source](doc/phase_noise.png)

The lock transient is drawn by `benches/plot_lock.py` from the whole-transistor loop at tt above. The ring tuning and the phase noise plots are drawn by `benches/plot_tuning.py` and `benches/plot_noise.py` from the output files of the ring and model benches at tt in the CI run of commit e59814c. The phase noise is a model estimate from the ring's impulse sensitivity and .noise runs of the schematic, because ngspice has no periodic noise analysis.

## Getting started

You need this machine's kind of tools: ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Python 3.11, GNU make, Icarus Verilog, Verilator, Yosys, and the sign-off command `signoff`, which the project needs and does not ship. Only a verdict of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, install the Python packages and run the main job, which fits the model at the typical corner, compares it with the transistors on a phase step, runs the substitute's settling run and ten-cycle runs there from the model's calibration, prints its progress and figures, and draws the settling run's lock transient (804 s of CPU in the CI run of commit a13efab, beside the rest of CI):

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
| `make startup` | the power-up bench at tt, both ramps |
| `make startup-grid` | the power-up bench at every corner with both ramps at the corner's temperature and at its other extreme, outside CI, each in `build/signoff/startup_grid_CORNER` |
| `make tb-BLOCK` | one block's testbench in plain ngspice with the kit's tt models, outside sign-off (BLOCK is cml_rx, ring, bbpd, ipd, charge_pump, div8 or clkbuf) |
| `make logic` | Verilator lint and Yosys synthesis of the logic (`make -C logic area` gives its mapped area) |
| `make unit` | the pytest suite |
| `make test` | the pytest suite, the logic build, then `signoff run signoff/alnyx.toml` at every corner |

The block testbenches hold no row, so `signoff run` does not run them. The behavioural stand-ins of every block and `make loop-behavioural` were removed, because their operating point no longer solved and no bench needs them.

## Wire loads

Every ring node and inter-block net carries an explicit capacitor for its estimated route, at 0.15 fF per um of estimated length. The estimate is given beside each capacitor.

## The benches

The loop bench (`benches/loop.py loop`) first fits the loop model at its corner from block runs on reduced decks (`alnyx/modelbench.py`) and runs the model's calibration at 1.6 GHz: band search, fine step, centring with the trim search, and the closing count. It then compares model and transistors on a 45 degree step of the input phase. The transistor run holds the ring, its receiver and its eight loaded buffers at the calibrated band and VCTRL, and reads the injection phase at both crossings of all four stages, eight times a ring cycle, skipping the two input periods that the step shortens. The model takes the same step from the same centre with the pump held, as does the transistor run. `agreement_pct` is the rms difference of the two responses, each scaled to its settled step, over two time constants of the transistor response.

At every corner the bench then runs the substitute of the specification (`alnyx/substitute.py`). The settling run keeps the receiver, the injection phase detector, the divider and the pump as transistors and replaces the ring and its buffers with `circuits/behavioural/ring_fitted.spice`. That ring follows Adler's equation with the six points of the corner's band curve around the calibrated VCTRL, the injection shift and half lock range from the model fit. Its stages are driven through 100 ohm with each stage's difference and common-mode ripple as the lock run shaped them, because the detector's blend pairs follow the ring's common-mode ripple (design note on the detector and the stages' common mode). The run starts from the model's calibration (its band and trim code, and VCTRL 0.3% fast of its centre, 45 input degrees off) and is judged by the lock and settling criteria of the whole loop: over its last 300 ns every PH output has one rising edge per four input cycles, the injection phase stays within 10 degrees of its mean, VCTRL moves less than 2 mV peak to peak and the detector toggles. Two ten-cycle runs then start the whole deck in lock 0.3% slow and 0.3% fast of the calibrated centre and hold the pump for three injection time constants (at least 30 ns), then run ten input cycles around the first pump window. Each must show one PH edge per four input cycles and one packet that moves VCTRL the correcting way, by at least half the model's packet. `loop.locked` is 1 only where the settling run locks and both ten-cycle runs pass.

`ALNYX_WHOLE_LOOP=1` closes the whole-transistor loop instead, from the same presets, for 2.4 us at 50 time steps an input cycle, with the pump held for the first 2 ns. `make loop-corners` runs it at every corner, outside CI, and draws `doc/lock_transient.png` from the tt run.

The power bench (`benches/loop.py power`) finds the band and VCTRL for 400 MHz from free runs of the ring with its receiver and buffers, starts the whole deck there, and averages its supply power over four divided cycles after 20 ns in lock with the pump released.

The model bench (`benches/model_run.py`) makes the block runs that fit the model at its corner, checks the direction of the lock-range asymmetry on held transistor plateaus, estimates the added random jitter from the ring's impulse sensitivity and .noise runs, and runs the model's calibration and tracking at 1.2 and 1.6 GHz from both start sides. The random jitter adds the tracking loop's own dither, taken from 100 us of the model's tracking with the sampler's noise, to the noise sources. A tracking run counts as settled only if the sampler toggles as the logic's LOCKED rule asks and the loop then holds lock, with no slip, for twice the time of a walk across the measured lock width. The model is described in `doc/model.md`.

The lock-range bench (`benches/lockrange.py`) finds both lock edges at 200 mVpp with VCTRL held, from staircases of held plateaus on the reduced deck, at each input end, and brackets each edge to 0.4% with two refining points. A plateau slips when its unwrapped injection phase spans 180 degrees or more, or when one ring period spans two input periods more or fewer than four.

The sampler bench (`benches/sampler.py`) measures the injection phase detector on the reduced deck, one input end a run. A band search and a free-running staircase give the VCTRL at which the ring runs at a quarter of the input. Surveys of held plateaus walk out from there at mid code until a plateau slips, and Adler's curve fitted to the injection phase of the plateaus that hold gives the lock centre and half width. A plateau holds when it does not slip and its injection phase moves 8 input degrees or less over its hold, and every plateau beyond one that slipped on the same side is left out. At the centre the bench holds codes 0, 64, 127, 128, 191, 192 and 255, ramps the trim one code a ring cycle across the flip, and holds five codes two apart around the ramp's change. The detector's aperture is the blend timing where the held codes' SAMPLE changes, and the nearer code is the centring code. The untrimmed offset is the flip at mid code from the survey's blend timing, read on the Adler curve, and the centred offset is the centring code's residual over the gain. The trim step is the largest step of the stage-1-to-blend time over the held codes, adjacent or two apart, and the settling time comes from the detector alone on sine drives stepping its code 127 to 128, 128 to 0 and 0 to 255. At the corner's other temperature extreme (-40 C at ss, 125 C at ff, both at tt) the bench finds the free-running VCTRL again, holds plateaus with the centring code, and reads the aperture there from held codes, which gives the drift. `make sampler-grid` runs every corner at -40, 27 and 125 C. The design note on the sampler bench gives the method in full.

The ring bench (`benches/ring.py`) runs the ring with its receiver, bias and eight loaded phase buffers, with VCTRL from the bench at 0.60, 0.85 and 1.10 V for every band, and takes the frequency at stage 1's differential crossings once it has settled. The ring depends on VDD minus VCTRL, so holding a band from 1.71 to 1.89 V needs the wide range. It reports the input range that the bands cover, the smallest overlap of adjacent bands between 300 and 400 MHz, the gain at each band's mid-range, and the frequency deviation under 20 mV of 10 MHz supply ripple with VCTRL on a 5 pF capacitor to VDD and the set band bits driven from the rippling supply, as the logic's outputs are. That deviation is taken at stage 1's crossings, and the figure at PH0 is printed beside it. The same ripple run gives the phase buffer's delay from stage 1 to PH0 and its slope with the supply, which the rows buffer_delay and buffer_supply hold. The bench also checks that the band chosen for 300 or 400 MHz still reaches it at -40 and 125 C and at 1.71 and 1.89 V. A point slower than 286 MHz is kept as an upper bound, so the lowest input and the overlap are bounds on the safe side.

The power-up bench (`benches/startup.py`) ramps VDD from 0 V with no initial condition and powers up the whole top level. The register inputs sit at the logic's reset codes (HOLD 1, INJ_EN 0, BAND 0, TRIM 128, ICP 1 and PRESET 1) and rise with the supply, as does the 20 uA into IBIAS. The pads are held at 0.9 V through 50 ohm a leg, and the outputs carry their loads. A charge of 0.04 fC into stage 1 every 10 ns stands for the device noise that starts a ring in silicon. Over the last 25 ns of each run (which ends 120 ns after a 10 ns ramp and 30 ns after a 1 us ramp) VCTRL must stay within 0.6 to 1.1 V, PH0 must swing from rail to rail with at least four rising edges, no PH0 period may differ from the one before by 10% or more, and stage 1 must swing by 200 mV or more. CI runs the 10 ns ramp at every corner and at its other temperature extreme (-40 C at ss, 125 C at ff), and the 1 us ramp at tt. `make startup-grid` adds the 1 us ramp at the other four points. The run takes a relative tolerance of 5e-3 and the default charge tolerance, which left VCTRL within 1 mV of a run at the project's tolerances (design note on power-up leaving VCTRL at VDD).

The hold bench (`benches/hold.py`) holds the charge pump closed for 25 us with its filter and the whole ring on VCTRL, takes the largest drift of VCTRL over any 10 us after the first 2 us, and converts it to a share of the ring frequency with the ring gain that it measures first from a free-running staircase of the reduced deck. The pump_hold row holds it to the architecture's 0.1%. The kit's MOSFET models carry no gate leakage, so the drift comes from the pump's junctions and switches alone.

The logic bench (`benches/logic.py`) runs the reset test and the cocotb bench of the logic around the loop model on Icarus, as described in `doc/logic.md`, and prints the logic's area mapped by Yosys to the kit's sky130_fd_sc_hd cells at tt, before placement.
