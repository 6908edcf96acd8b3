# Alnyx

Alnyx is a receive-side clock IP for a die-to-die link on SKY130. It takes the forwarded clock of 1.2 to 1.6 GHz and injects it at the tail of the first stage of a four-stage replica-biased differential ring. Through injection locking the ring divides by four and delivers eight phases, 45 degrees apart, at 300 to 400 MHz for an eight-way deserializer. A bang-bang frequency-tracking loop keeps the ring centred in its narrow lock range, logic calibrates its band, and a phase interpolator makes one lane's sampling clock.

```
                  +---------+  rxp   +--------------------------------+ S1..S4  +-----------+
 CKP/CKN --50R--> | cml_rx  |------->| ring: 4 replica-biased stages  |-------->| 8 x clkbuf|--> PH0..PH7
                  | AC, 100R|  vcm   | injector on stage 1, dummies   |         +-----------+
 IBIAS ---------> | limiter |------->| on 2..4, 3-bit MIM bank, LVT   |            | TAP outputs
                  +---------+        | loads, folded-cascode replica  |            v
                    |   nbias        +--------------------------------+     +--------------+
                    |                      ^ VCTRL        ^ BAND, INJ_EN     | bbpd x4      |
                    |               +--------------+      |                 | tracking,    |
                    +-------------->| charge_pump  |<-----+---- UP/DN ------| 8-bit trim   |
                                    | FORCE, FDIR  |<-- WIN --+             | + 3 presence |
                                    | 5 pF to VDD  |          |             +--------------+
                                    +--------------+          |                 ^
                                                        +-----------+           | replica clkbuf
                                                        | div8 TSPC |<- TAP2    | on rxp/rxn
                                                        +-----------+
```

The calibration logic in `logic/` (synthesisable SystemVerilog, top `alnyx_ctrl`) drives BAND, INJ_EN, HOLD, FORCE, FDIR, ICP and TRIM from the 100 MHz REFCLK and the divided ring, and reads SAMPLE, PRESENT_A, PRESENT_B and QUARTER. It is described in `doc/logic.md`, the loop model in `doc/model.md`, and the product in `doc/datasheet.md`.

## Results

Every figure below comes from the clean-clone CI run of commit 4a839db (`bash .ci/run`, which ends in `signoff run signoff/alnyx.toml`), unless its row says otherwise. Figures marked schematic come from transistor runs of the schematic with estimated wire loads, because no layout is drawn yet. Figures marked model come from the sampled loop model, fitted at each corner to transistor block runs that the same bench makes. Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C).

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| `input_range_low`, lowest input reached (GHz) | 1.2 max | 0.62 | 0.70 | 0.83 | schematic | met |
| `input_range_high`, highest input reached (GHz) | 1.6 min | 4.53 | 3.35 | 6.47 | schematic | met |
| `band_overlap`, smallest adjacent overlap (%) | 3 min | 67 | 43.4 | 94.8 | schematic | met |
| `band_hold`, band held over temperature and supply (%) | 0 min | 10.2 | 5.8 | 3.9 | schematic | met |
| `ring_supply`, 10 MHz ripple at stage 1 (MHz/V) | 10 max | 18.0 | 15.7 | 14.7 | schematic | pending |
| `lock_range` at 1.6 / 1.2 GHz (%) | 2 min | | 8.26 / 12.65 | | schematic | met at ss, its corner |
| `lock_typical`, whole-transistor loop locks | 1 | 1 | | | schematic | met |
| `lock_corners` | 1 | 1 | not shown | not shown | schematic | pending |
| `model_agreement`, 45 degree phase step (%) | 20 max | 10.0 | 18.9 | 9.1 | schematic and model | met |
| `tracking_lock` (us) | 2 max | 1.86 | 3.18 | 2.34 | model | pending |
| `tracking_bandwidth` (MHz) | 2 max | 0.181 | 0.108 | 0.280 | model | met |
| `random_jitter`, estimate (ps rms) | 8 max (6 stretch) | 3.21 | 4.06 | 2.16 | model with schematic noise | met |
| `lock_asymmetry` | 1 | 1 | 1 | 1 | model against schematic | met |
| `power`, loop and eight buffers at 1.6 GHz (mW) | 10 max | 5.63 | | | schematic | met |
| `sampler_offset` at 1.6 / 1.2 GHz (input degrees) | 10 max | 30.8 / no figure | 34.7 / 57.5 | 98.3 / no figure | schematic | pending |
| `centred_offset` at 1.6 / 1.2 GHz (input degrees) | 10 max | 10.4 / no figure | 5.1 / 8.9 | 11.5 / no figure | schematic | pending |
| `centred_drift` at 1.6 / 1.2 GHz (input degrees) | 30 max | no figure | 190 / 268 | 11.5 / no figure | schematic | pending |
| `logic_bench`, failed checks | 0 | 0 | | | RTL on the model | met |
| `logic_reset`, unknown outputs after reset | 0 | 0 | | | RTL | met |

The closed loop at tt started from the model's calibration (band 4, trim 139, VCTRL 0.3% fast of the calibrated 0.7720 V, 45 degrees off) and held lock over the last 300 ns of its 2.4 us run: the injection phase spread 0.62 degrees, VCTRL moved 0.47 mV peak to peak, and the sampler toggled 100 times. The injection phase settled within 5 ns, and VCTRL within 0.25 mV of its final mean after 1881 ns, only 220 ns before the hold window. The ring gain at the centre was 761 MHz/V. Power in that run was 5.67 mW, the presence samplers disagreed at every PH4 edge with the clock and agreed without it. The closed-loop run took 2144 s of CPU and the whole loop bench 2302 s.

The `sampler` rows come from the sampler bench. At tt and 1.2 GHz its lock-edge search stopped on a survey point that slipped on the longer hold, at ff and 1.2 GHz no trim code brings the settling point into the lock range, and where a drift temperature could not be measured the bench prints no drift. The ss drift of 190 to 268 degrees means that the code found at 125 C puts the settling point outside the lock range at -40 C. The trim step was 2.0, 1.9 and 3.0 input degrees at 1.6 GHz at tt, ss and ff, and 1.4 at ss and 1.2 GHz.

Both faults were caught. The logic fault (the loss detector armed from reset) failed `logic_bench`. The circuit fault (the sampler's outputs swapped into the pump) reversed the pump sign that the model bench measures. At ff the model's loop then did not settle and printed no tracking bandwidth, which failed `tracking_bandwidth`. At tt and ss it still settled, in 4.34 and 4.20 us.

Figures that are not met yet, and parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

### The whole-transistor loop at every corner

CI closes the whole-transistor loop at tt only, because the loop bench took 2302 s of CPU there in the CI run of commit 4a839db, and the specification's substitute runs for the other corners (a behavioural ring carrying stage 1's delay against detune, and ten transistor cycles started either side of the centre) are not built yet. `make loop-corners` closes the whole loop at every corner. It has not been run on the present circuits at ss and ff. On the previous circuits (the first ring with pfet_01v8 loads and the 3-bit sampler trim, commit 9950c4a, started 0.3% slow of the centre with the trim at mid code), the loop bench gave these results:

| Corner | Locked | Settling (ns) | CPU of the closed-loop run (s) | Run |
|---|---|---|---|---|
| ss | yes | 381 | 1591 | `ALNYX_WHOLE_LOOP=1 signoff sim signoff/alnyx.toml loop --corner ss` |
| ff | no: the sampler never toggled and the pump drove the ring 1.8% fast, out of lock | | 2984 | `benches/loop.py loop` with signoff's ff header and no time limit |

### CI time

The clean-clone run of `bash .ci/run` at commit 4a839db took 3310 s on this machine's 8 cores and 290 core-minutes of CPU (user and system time of all its children), against the 150 core-minutes that would let it finish within 120 minutes on 2 cores. That miss is listed as `ci_budget` in `signoff/pending`. The largest parts were the loop bench at tt (2302 s), the sampler bench (1063 to 1464 s an input frequency at each corner), the ring bench (1010, 752 and 1405 s at tt, ss and ff), the model bench (482 to 571 s a corner, and again for the circuit fault), the power bench (555 s) and the lock-range bench (277 and 412 s at ss). The README's main command, `make loop`, runs the same bench as CI at tt, which took 2302 s of CPU on one core in that run, not the 15 minutes that the plan asks for, because the substitute runs are not built.

![Lock transient at tt](doc/lock_transient.png)

![Ring tuning](doc/tuning.png)

![Added phase noise by source](doc/phase_noise.png)

The three plots were drawn from that CI run's output files by `benches/plot_lock.py`, `benches/plot_tuning.py` and `benches/plot_noise.py`. The phase noise is a model estimate from the ring's impulse sensitivity and .noise runs of the schematic, because ngspice has no periodic noise analysis.

## Getting started

You need this machine's kind of tools: ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Python 3.11, GNU make, Icarus Verilog, Verilator, Yosys, and the sign-off command `signoff`, which the project needs and does not ship. Only a verdict of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, install the Python packages and run the main job, which fits the model at the typical corner, compares it with the transistors on a phase step, closes the whole-transistor loop there from the model's calibration, prints its figures and writes `doc/lock_transient.png` (2302 s of CPU in the CI run of commit 4a839db):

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
| `circuits/behavioural/` | stand-ins with the same ports, used only by `make loop-behavioural` |
| `benches/` | the bench scripts that `signoff` runs, block testbench decks, and the plot generators |
| `alnyx/` | measurement code, the loop model (`model.py`), its bench (`modelbench.py`), the noise estimate, the lock-edge and sampler searches |
| `logic/` | the calibration logic in SystemVerilog and its Makefile |
| `tests/` | pytest tests, the logic's cocotb bench (`tests/logic/`), the planted faults (`tests/faults/`) and the inputs the tests use (`tests/cases/`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, design notes and plots |

## Make targets

| Target | What it runs |
|---|---|
| `make loop` | the loop bench at tt: the model fit, the phase-step comparison and the whole-transistor closed loop, then `doc/lock_transient.png` |
| `make loop-corners` | the loop bench at tt, ss and ff with the whole-transistor loop at every corner, outside CI |
| `make ring` | the ring tuning bench at tt, and its curves in `build/tuning_tt.png` |
| `make model` | the model bench at tt |
| `make lockrange` | the lock-range bench at ss |
| `make power` | the loop's supply power at tt |
| `make sampler` | the tracking sampler bench at tt |
| `make loop-behavioural` | the closed loop on the behavioural stand-ins |
| `make tb-BLOCK` | one block's testbench at tt (BLOCK is cml_rx, ring, bbpd, charge_pump, div8 or clkbuf) |
| `make logic` | Verilator lint and Yosys synthesis of the logic (`make -C logic area` gives its mapped area) |
| `make unit` | the pytest suite |
| `make test` | the pytest suite, the logic build, then `signoff run signoff/alnyx.toml` at every corner |

`make loop-behavioural` was not run after the sampler and pump gained their new ports; the stand-ins were given the same ports.

## Wire loads

Every ring node and inter-block net carries an explicit capacitor for its estimated route, at 0.15 fF per um of estimated length. The estimate is given beside each capacitor.

## The benches

The loop bench (`benches/loop.py loop`) first fits the loop model at its corner from block runs on reduced decks (`alnyx/modelbench.py`) and runs the model's calibration at 1.6 GHz: band search, fine step, centring with the trim search, and the closing count. It then compares model and transistors on a 45 degree step of the input phase. The transistor run holds the ring, its receiver and its eight loaded buffers at the calibrated band and VCTRL, and reads the injection phase at both crossings of all four stages, eight times a ring cycle, skipping the two input periods that the step shortens. The model takes the same step from the same centre with the pump held, as does the transistor run. `agreement_pct` is the rms difference of the two responses, each scaled to its settled step, over two time constants of the transistor response.

At tt the bench then closes the loop on the whole transistor deck. The presets are those of the model's calibration: its band and trim code, and VCTRL 0.3% fast of its centre, with the input delayed so that the ring starts 45 input degrees from the phase that an 80 ns held run gives. The pump is held for the first 2 ns while the presets settle, and the run lasts 2.4 us at 50 time steps an input cycle. The loop counts as locked when, over its last 300 ns, every PH output has one rising edge per four input cycles, the injection phase stays within 10 degrees of its mean, VCTRL moves less than 2 mV peak to peak and the tracking sampler toggles, so the pump dithers rather than slews. The settling time is the later of the last time that the injection phase was more than 10 degrees from its final mean and the last time that VCTRL was more than 0.25 mV from its mean over the hold window. At ss and ff the bench prints the agreement and says that no lock is shown there.

The power bench (`benches/loop.py power`) finds the centre on the whole deck, runs the loop locked there for 400 ns and averages the supply power over the last 200 ns.

The model bench (`benches/model_run.py`) makes the block runs that fit the model at its corner, checks the direction of the lock-range asymmetry on held transistor plateaus, estimates the added random jitter from the ring's impulse sensitivity and .noise runs, and runs the model's calibration and tracking at 1.2 and 1.6 GHz from both start sides. It is described in `doc/model.md`.

The lock-range bench (`benches/lockrange.py`) finds both lock edges at 200 mVpp with VCTRL held, from staircases of held plateaus on the reduced deck, at each input end.

The sampler bench (`benches/sampler.py`) finds the lock edges in the same way, measures the ring's timing at the tracking sampler's inputs across the lock range and the flop's flip point against its trim code, picks the code whose settling point is nearest the centre, checks it on the deck with the samplers in, and repeats the check at -40 and 125 C.

The ring bench (`benches/ring.py`) runs the ring with its receiver, bias and eight loaded phase buffers, with VCTRL from the bench over 0.60 to 1.10 V in 50 mV steps for every band. The ring depends on VDD minus VCTRL, so holding a band from 1.71 to 1.89 V needs the wider range. It reports the input range that the bands cover, the smallest overlap of adjacent bands between 300 and 400 MHz, the gain at each band's mid-range, and the frequency deviation under 20 mV of 10 MHz supply ripple with VCTRL on a 5 pF capacitor to VDD. That deviation is taken at stage 1's differential crossings, because the phase buffer's own delay moves by about 750 ps/V and belongs to the buffer's line of the jitter budget. The figure at PH0 is printed beside it. The bench also checks that the band chosen for 300 or 400 MHz still reaches it at -40 and 125 C and at 1.71 and 1.89 V.

The logic bench (`benches/logic.py`) runs the reset test and the cocotb bench of the logic around the loop model on Icarus, as described in `doc/logic.md`.
