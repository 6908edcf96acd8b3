# Alnyx

Alnyx is a receive-side clock IP for a die-to-die link on SKY130. It takes the forwarded clock of 1.2 to 1.6 GHz and injects it at the tail of the first stage of a four-stage replica-biased differential ring. Through injection locking the ring divides by four and delivers eight phases, 45 degrees apart, at 300 to 400 MHz for an eight-way deserializer. A bang-bang frequency-tracking loop keeps the ring centred in its narrow lock range, logic calibrates its band, and a phase interpolator makes one lane's sampling clock.

```
                  +---------+  rxp   +--------------------------------+ S1..S4  +-----------+
 CKP/CKN --50R--> | cml_rx  |------->| ring: 4 symmetric-load stages  |-------->| 8 x clkbuf|--> PH0..PH7
                  | AC, 100R|  vcm   | injector on stage 1, dummies   |         +-----------+
 IBIAS ---------> | limiter |------->| on 2..4, 3-bit MIM bank,       |            | TAP outputs
                  +---------+        | replica bias and start-up      |            v
                    |   nbias        +--------------------------------+     +--------------+
                    |                      ^ VCTRL        ^ BAND, INJ_EN     | bbpd x3      |
                    |               +--------------+      |                 | tracking     |
                    +-------------->| charge_pump  |<-----+---- UP/DN ------| + 2 presence |
                                    | 5 pF to VDD  |<-- WIN --+             +--------------+
                                    +--------------+          |                 ^
                                                        +-----------+           | replica clkbuf
                                                        | div8 TSPC |<- TAP2    | on rxp/rxn
                                                        +-----------+
```

## Results

The sign-off run `signoff run signoff/alnyx.toml` at commit f1b5cb2 made the figures below. All come from the schematic with estimated wire loads, because no layout is drawn yet, and none comes from the model, which is not built yet. The settling times were taken again from that run's waveforms with the final VCTRL definition given under "The benches". Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C).

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| `lock_typical`, closed loop locks (loop bench, 1.6 GHz, 200 mVpp) | 1 | 1 | | | met |
| `lock_corners`, the same at every corner | 1 | 1 | 1 | not finished in 60 min | pending |
| settling time, phase / VCTRL (ns) | | 962 / 1401 | 22 / 381 | | reported |
| closed-loop CPU time of the 3 us run (s) | | 2388 | 1795 | over 3200 | reported |
| `power`, loop and eight buffers at 1.6 GHz (mW) | 10 max | 5.38 | | | met |
| `input_range_low`, lowest input reached (GHz) | 1.2 max | 0.70 | 0.66 | 0.82 | met |
| `input_range_high`, highest input reached (GHz) | 1.6 min | 5.64 | 4.86 | 7.67 | met |
| `band_overlap`, smallest adjacent overlap (%) | 3 min | 77.8 | 50.6 | 130 | met |
| `sampler_offset` at 1.6 / 1.2 GHz (input degrees) | 10 max | 31.3 / 5.1 | 5.1 / 11.2 | lock lost before the flip | pending |
| `ring_supply`, 10 MHz ripple (MHz/V) | 10 max | 179 | 100 | 137 | pending |
| `band_hold`, fixed band over temperature and supply (%) | 0 min | -24.1 | -27.4 | -79.5 | pending |
| ring gain over the bands at 0.8 V (MHz/V) | | 920 to 2580 | 860 to 2340 | | reported |

At ff the closed-loop run had not finished when the bench's 60-minute limit stopped it, and the limit is now 90 minutes. The ff sampler bench lost injection lock before the sampler flipped, at both input frequencies, so the tracking loop is expected to drive the ring out of lock there. The ring bench of that run stopped at ff on an overlap measure that could not handle bands as wide as the ff ones. The ff ring figures above come from the next sign-off run, at commit 550ff07, with the corrected measure. That run gave the same tt and ss figures for every row that it had finished when this was written. The plots `doc/lock_transient.png` (tt) and `doc/tuning.png` were drawn from the same run by `benches/plot_lock.py` and `benches/plot_tuning.py`.

![Lock transient at tt](doc/lock_transient.png)

![Ring tuning](doc/tuning.png)

Figures that are not met yet, and parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Getting started

You need this machine's kind of tools: ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Python 3.11, GNU make, and the sign-off command `signoff`, which the project needs and does not ship. Only a verdict of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, install the Python packages and run the main job, which closes the loop at the typical corner, prints its figures and writes `doc/lock_transient.png`:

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
| `alnyx/` | measurement code: waveform reading, edge times, phases, the lock decision, power, tuning figures |
| `tests/` | pytest tests of the measurement code, with the inputs they use in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, design notes and plots |

## Make targets

| Target | What it runs |
|---|---|
| `make loop` | the closed loop at tt, and `doc/lock_transient.png` |
| `make ring` | the ring tuning bench at tt, and its curves in `build/tuning_tt.png` |
| `make power` | the loop's supply power at tt |
| `make sampler` | the tracking sampler's offset at tt |
| `make loop-behavioural` | the closed loop on the behavioural stand-ins |
| `make tb-BLOCK` | one block's testbench at tt (BLOCK is cml_rx, ring, bbpd, charge_pump, div8 or clkbuf) |
| `make unit` | the pytest suite |
| `make test` | the pytest suite, then `signoff run signoff/alnyx.toml` at every corner |

## Wire loads

Every ring node and inter-block net carries an explicit capacitor for its estimated route, at 0.15 fF per um of estimated length. The estimate is given beside each capacitor.

## The benches

The loop bench (`benches/loop.py loop`) runs the whole transistor deck at the corner. It first measures the ring in the deck with injection gated off and the pump held, to pick the band nearest the target at mid VCTRL and to solve for the VCTRL that centres it. That is what the band search and fine step of the logic will do. An 80 ns run at the centre with the pump held gives the locked injection phase. The closed loop then starts with VCTRL 0.3% slow of the centre, the input delayed so that the ring starts 45 input degrees from that phase, and the pump held for the first 2 ns while the presets settle. It runs for 3 us at 50 time steps an input cycle. The start is on the slow side because the tracking loop settles about 1.1% slow of the centre (see the sampler offset below). A start 0.3% fast leaves 1.4% to slew, and on the schematic at tt it had not settled after 1.5 us.

The loop counts as locked when, over its last 300 ns, every PH output has one rising edge per four input cycles, the injection phase stays within 10 degrees of its mean, VCTRL moves less than 2 mV peak to peak (2 MHz at the ring) and the tracking sampler toggles, so the pump dithers rather than slews. The settling time is the later of two times, each counted from the start of the run: the last time that the injection phase was more than 10 degrees from its final mean, and the last time that VCTRL was more than 0.25 mV (a quarter of the dither band) from its mean over the hold window.

The same script measures power (`power`, with the loop locked at the centre, averaged over the last 200 ns of 400 ns) and the tracking sampler's offset (`sampler`). The tracking sampler compares stage 1's delay with stage 2's: it flips when PH0 sits midway between PH7 and PH1, and its output drives the pump through one packet in every eight ring cycles. The offset is found with the pump held by walking VCTRL from the centre until the sampler flips, then halving the bracket five times. The offset is the injection phase at the flip, less the phase at the centre.

The ring bench (`benches/ring.py`) runs the ring with its receiver, bias and eight loaded phase buffers, with VCTRL from the bench, over 0.60 to 1.00 V in 50 mV steps for every band. The ring stops above about 1.0 V at tt and ss, so that is its control range. It reports the input range that the bands cover, the smallest overlap of adjacent bands between 300 and 400 MHz, the gain at each band's mid-range, and the frequency deviation under 20 mV of 10 MHz supply ripple with VCTRL on a 5 pF capacitor to VDD. It also checks that the band chosen for 300 or 400 MHz still reaches it at -40 and 125 C and at 1.71 and 1.89 V.
