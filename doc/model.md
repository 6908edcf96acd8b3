# Loop model

The loop model in `alnyx/model.py` steps the injection-locked ring once per ring cycle and the tracking loop once per divided cycle (eight ring cycles). It stands for the analog part of Alnyx wherever a transistor run would be too long: the logic's cocotb bench closes its loops around it, and the model bench (`alnyx/modelbench.py`) fits it at each corner from short block runs and takes the tracking figures from it. Every figure that the model gives is a model figure and says so.

## Equations

The injection efficiency eta sets the full lock range through the square-wave mixing coefficients C(k) = (-1)^((k-1)/2) / (k pi), with n = 4 stages and division by M = 4:

    dw / w0 = 4 / (n sin(2 pi / n)) * atan(k0 / sqrt(1 - k1^2)),  k0 = eta (C(3) - C(5)) / C(1),  k1 = eta (C(3) + C(5)) / C(1)

At eta = 0.0375 this gives a full width of 2%. The half range at the ring is dL = (dw / w0) / 2 * fin / M. The efficiency scales with the receiver's output amplitude against its amplitude at 200 mVpp.

The free-running frequency is the measured band curve at the VCTRL of the moment, linear between its points and extended along its end segments short of the point where the ring stops, moved by the temperature slope. With injection enabled and a clock present it is raised by the injection shift (a negative shift lowers it), which is what makes the lock range asymmetric about the frequency that the band search counts.

The injection phase psi (input radians) follows Adler's equation in the ring's own phase. Over each ring cycle the ring runs at f = f_free + dL sin(psi) and psi gains 2 pi (fin / f - M), integrated by one fourth-order Runge-Kutta step. In lock, sin(psi) = -(f_free - fin / M) / dL, and a disturbance decays with a corner of M dL cos(psi), M times the half lock range. Beyond the range psi turns without end, and every turn is a cycle slip.

The detector latches the sign of the injection phase less its path offset. Its input is the equal blend of stage 1's and stage 2's outputs, and it decides on the receiver's falling crossing, so the model compares the blend's lag on that crossing with the latch's flip:

    lag = x_ring + s * d,  d = -100 dL / (fin / M) * sin(psi)  (% of detune)
    threshold = x_latch + trim_step * (TRIM - 2^(bits-1))
    Q = [lag - threshold + noise > 0], inverted when the latch reads 0 for a late blend

The ring's part (x_ring, s) comes from the ring's own stage and receiver outputs, and the latch's part (x_latch, trim_step) from the cell driven alone, so the two are kept apart. Because the blend moves with the injection phase, s is about -25 to -31 ps for 1% of detune at tt, against the 2 ps of the stage-delay flop that the detector replaced. The noise is Gaussian. In the bench's figures its rms is the root-sum-square of the latch's aperture, the receiver's edge jitter and the ring's own thermal and flicker jitter from the noise estimate, because the detector compares the ring's stages with the receiver's edge and the injection follows that edge only below its corner. No phase buffer lies in the detector's path.

The pump adds one packet in the last ring cycle of each divided cycle, of I(ICP) / (f_ring C_F), in the direction that the sampler's Q gives (or FDIR while FORCE is set), with the polarities measured on the pump. HOLD gives no packet, PRESET sets VCTRL to its preset, and the leakage current and the pump's drift with HOLD set act all the time.

The presence samplers read the sign of the receiver output at PH4 (PRESENT_A), half an input period later (PRESENT_B) and a quarter period later (QUARTER), at the input phase psi + phi_p, each with the flop's aperture as noise. With no clock all three read a fixed level. The slip detector counts the PH4 and quarter samples as a two-bit Gray count once a divided cycle, takes a jump of two quarters in the direction of the last step, and flags a net turn of four quarters one way.

## Calibration

`calibrate()` runs the logic's sequence on a plant and returns the codes that it leaves:

1. VCTRL is preset, and a 3-bit binary search counts the divided ring for 256 REFCLK cycles a band with injection off, then counts the neighbour on the other side of TARGET and keeps the closer band.
2. The fine step pumps VCTRL between 1024-cycle windows until the count lies within one of TARGET, or fails at the pump limit. Each burst is 16 packets for each count of error, halved whenever the error changes sign and never over 512 packets, as in the logic, and the packets per count that the step saw are kept for the closing check.
3. Centring lets the ring pull in for 64 cycles with the pump held, walks VCTRL up one forced packet a cycle to the first slip, then down to a slip in the other direction, counting packets, and returns to the midpoint. A slip is taken as an edge only after the ring has held lock for 32 cycles in that walk. The trim is then searched, reading the sampler over 64 cycles a code.
4. A closing count with injection off records the distance of the free-running ring from TARGET, which must lie within the lock width found by centring, converted to counts with the fine step's packets per count (16 when it saw none).

Hand-over follows, and tracking lock is timed from it.

## Figures

| Figure | How the model bench takes it |
|---|---|
| `track_lock_us` | worst time from hand-over until the injection phase stays within its final dither band (the range over the last 1.5 us of a 6 us run, under 10 degrees wide, widened by 1 degree) with no slip and the ring in lock, over 1.2 and 1.6 GHz, VCTRL 0.3% fast and slow of the calibrated centre, and eight start phases. The sampler must toggle at least 8 times in 64 divided cycles over that window, as LOCKED requires, and tracking then goes on to twice the time of a walk across the lock width that centring measured (at least 6 us), over which the ring must stay in lock with no slip and the sampler must keep toggling at that rate. A start that fails any of this gives 6 us |
| `track_bw_mhz` | worst over 1.2 and 1.6 GHz of the -3 dB frequency of the transfer from a 0.05% sinusoidal modulation of the input frequency to the ring's free-running frequency, each point fitted over at least 200 us and averaged over two noise seeds, with the detector noise above |
| `asymmetry_match` | 1 when the side of the lock range's centre that the model gives (the sign of its injection shift at 1.6 GHz) is the side that keeps lock on the transistors, with the input held the fitted half range above and below four times the free-running ring |
| `rj_ps` | worst over 1.2 and 1.6 GHz of the added random jitter, the root-sum-square of the estimate from `alnyx/noise.py` (impulse sensitivity function and .noise, with its VCTRL part high-passed by the tracking bandwidth above) and the tracking dither, the rms of the model's injection phase over 10 kHz to 150 MHz in 100 us of tracking at the calibrated centre with the sampler noise |

`agreement_pct(t_model, phase_model, t_tran, phase_tran)` compares two responses to a 45 degree input phase step. Each response is taken from its level before the step and scaled by its settled step (the median of its last quarter). The rms difference is taken on the transistor's samples from the step to two time constants of the transistor response, the time constant being where that response first reaches 1 - 1/e. `phase_step_response()` gives the model's response, one point a ring cycle, and with `hold` it keeps the pump held at the calibrated centre. The loop bench compares it with a transistor step at the same band and VCTRL, sampled at both crossings of every stage, and prints `agreement_pct` at every corner.

## Parameters

The parameters of a corner are kept in JSON (`tests/cases/model_<corner>.json`). Its `run` field names the run that gave each value, and `assumed` lists the values that no run measured. The model bench writes the fitted set to its run folder.

| Parameter | Unit | Meaning | Model bench run |
|---|---|---|---|
| `fin_hz` | Hz | input frequencies of the per-frequency lists | |
| `eta` | | injection efficiency at 200 mVpp | Adler fit of the injection phase at two held detunes (`lock_*`) |
| `inj_shift_pct` | % | change of the free-running frequency with injection | mean of the ring pulled 15% either side, less its pulling by Adler's beat, against injection off (`lock_*`) |
| `band_vctrl`, `band_hz` | V, Hz | free-running frequency of every band, null where the ring stops | the ring with the detector's pair and route on every node, every band at the measured preset, where the band search counts, the chosen bands at 0.75, 0.85, 0.9, 0.95 and 1.0 V, with a point within 20 mV of the preset moved to 0.8 V (22 ns a step, long enough for the slowest band at ss), the others scaled from the nearest chosen band (`survey`, `detail`) |
| `temp_slope_pct_per_k` | %/K | band curve's temperature slope | the 1.6 GHz band 10 K away (`detail`) |
| `ring_offset_ps`, `ring_slope_ps_per_pct` | ps, ps/% | lag of the blend's rising crossing on the receiver's nearest falling crossing at the lock centre, and its slope against detune | stage and receiver outputs at the two held detunes (`lock_*`) |
| `flop_offset_ps` | ps | blend lag at which the detector latch flips, mid trim code | fine ramps both ways (`latch_fine`) |
| `trim_step_ps`, `trim_bits` | ps | flip movement per trim code | coarse ramps at codes 96, 128 and 160 (`latch_coarse`) |
| `aperture_ps` | ps | half the lag band in which Q chatters, at least the ramp step | `latch_fine` |
| `sample_late` | | Q for a late blend | `latch_coarse` |
| `pump_up_a`, `pump_dn_a` | A | pump current for ICP codes 0 to 3, referred to `cf_f` | packets on the filter with the top level's wiring (`pump`) |
| `pump_sign`, `fdir_sign` | | VCTRL direction for Q high, and for FDIR high under FORCE | `pump` |
| `hold_drift_v_per_s` | V/s | VCTRL drift with HOLD set | `pump` |
| `cf_f` | F | filter and ring load on VCTRL | netlist values |
| `presence_phase_deg` | deg | input phase of the PH4 sample at psi = 0 | PH4 tap edge against the replica buffer (`lock_*`) |
| `rx_vin_pp`, `rx_out_v` | V | receiver output against input amplitude | carried from the receiver bench |
| `vctrl_preset` | V | VCTRL held by the pump's preset divider | the pump with its filter held with PRESET for 1.5 us from a start at VDD, where VCTRL must move under 0.5 mV in the last 50 ns (`preset`) |
| `vctrl_min`, `vctrl_max` | V | pump range | assumed |
| `absent_level` | | presence samples with no clock | assumed |

The latch runs drive the ipd cell alone at the higher input frequency. Each copy has its own receiver on the forwarded-clock sine, loaded with a copy of the ring's injector and the top level's other blocks on the receiver output, stage 1 and stage 2 inputs as sines through 1 kohm at the common level and amplitude of stage 1 in the lock run, its enable from a phase buffer on the stage 2 input with the tap load, and VBN at the level that the ring's replica bias held in the lock run. The stage inputs run slightly faster than the ring rate, so the blend slides across the receiver's crossing by a fixed step a cycle, and each decision is paired with the lag measured on the waveforms. The coarse ramps span 120 ps either side at 6 ps a cycle, which keeps them inside the one zero that the detector has within a third of an input period. The fine ramps span one coarse step either side of the middle code's flip at 0.5 ps a cycle. The first two decisions of a ramp are discarded, because the receiver and the enable buffer are still starting.

## Using the plant

| Call | Effect |
|---|---|
| `Parameters.load(path)` | reads and checks a parameter file; a missing or bad value raises `ModelError` |
| `Plant(params, fin_hz, vin_pp, seed)` | a plant with VCTRL at its preset |
| `plant.fin_hz`, `plant.clock_present`, `plant.leak_a`, `plant.temp_c` | inputs that may change between calls |
| `plant.divided_cycle(band, inj_en, hold, force, fdir, trim, icp, preset)` | one divided cycle; returns a `Step` |
| `plant.advance(n, **inputs)` | n divided cycles with the same inputs; the step returned carries the total `period_s`, the total `slipped` and `cycles` |
| `calibrate(params, fin_hz, target)` | the calibration above; returns band, centre VCTRL, trim, packets between the edges, closing count and `cal_fail` |
| `track_lock_time(calibration, detune, phase_deg)` | the tracking lock time of one start, or infinity when the loop does not settle or does not hold lock to the end of `tracking_span(calibration)` |
| `tracking_record(calibration)` | the injection phase once a ring cycle over 100 us of tracking at the calibrated centre, after 6 us of settling |

A `Step` gives `period_s` (eight ring periods, for DIVCLK), `sample`, `present_a`, `present_b`, `quarter`, `vctrl`, `ring_hz`, `free_hz`, `phase_deg`, `locked` (the ring within its lock range with no slip), `slipped` (signed turns this cycle), `time_s` and `running`. A ring stopped by VCTRL gives no divided edge: the step then lasts 100 ns with `running` false, and only the leakage acts. With the pump held and no injection acting, `advance` takes the drift in blocks of 256 cycles, so a 50 ms loss costs well under a second.

## Running the bench

Run the model bench at one corner with

    signoff sim signoff/alnyx.toml model --corner tt --out build/signoff-model

or outside sign-off with `python3 benches/model_run.py --lib tt --name tt --vdd 1.8 --temp 27`. It prints every fitted parameter's key value, the figures, the CPU seconds of each block run, of each part of the noise estimate and of the model's calibration and tracking, and the total, and writes the fitted parameters to `model_<corner>.json` in its run folder.

The noise estimate takes its operating point (band, VCTRL and gain) from the band curves that the bench has already measured, rather than searching for it with runs of its own, and it runs before the calibration, because the detector noise takes the receiver's and the ring's jitter from it. The VCTRL part of the estimate is then high-passed by the tracking bandwidth that the calibrated loop gives.
