# Injection phase detector, divided-clock presence and the input-pair phase buffer

## Status

Three circuit changes were designed side by side on the schematic: the injection phase detector in place of the stage-delay flop, the divided-clock presence and slip circuit in place of the three presence flops, and a phase buffer with a DC-coupled input pair. The detector, with its hold latch and cascoded tails, and the input-pair buffer are in the top level (section "In the top level" below). In the clean-clone CI run of commit e59814c every row that was met before stayed met, ring_supply, buffer_supply, centred_offset, trim_settling and tracking_lock came to be met, lock_typical is now met by the substitute, and lock_corners is met at tt and ff but not at ss.

The divided-clock presence circuit is not in the top level. Its latest revision (commit e22bd46) clocks both Gray bits from a matched pair of flops, so the kept slip tap flags no slip, but its presence row still reads one wrong at ss and 1.6 GHz, its divide-by-two stops at ff and 125 C, the receiver's rest offset misses its row, and it has not been run with this top level. The logic is already on the new presence and slip rules (PRESCK, SLIPA and SLIPB, described in the logic's user guide), so its ports do not yet match the top level's PRESENT_A, PRESENT_B and QUARTER. The pending list carries this as `presence_circuit`.

Work that is not in the tree stands in the repository history, each at the commit named below, merged with the ours strategy so that the tree is unchanged. To take one up, check out the files from that commit (for example `git checkout e22bd46 -- circuits/tspc_chain.spice`) and rerun its benches. The phase buffer's later sizing (commit f749282, 363.4 ps at ss) is kept there too, because the model, sampler and loop benches have not been run with it.

## Injection phase detector

The cell (`circuits/ipd.spice` at commit f6555b2) blends stage 1's and stage 2's outputs in two equal pairs on one poly load. A CML clock stage on the receiver output clocks a CML master on the receiver's falling crossing, a CML slave clocked by the receiver holds each decision for one input period, and a StrongARM comparator enabled from tap1 keeps one decision a ring cycle in an SR latch. Its 8-bit trim steers binary units from the stage-1 pair to the stage-2 pair, which moves the blend's crossing over about 165 input degrees. Every tail follows VBN, which the ring now brings out as a port, and no CMOS gate lies in the data or clock path.

Sampler bench on the reduced deck, schematic, commits 6b18468 to 37bdb9b:

| Figure | tt 1.6 GHz | tt 1.2 GHz | ss 1.6 GHz | ss 1.2 GHz | ff 1.6 GHz | ff 1.2 GHz |
|---|---|---|---|---|---|---|
| gain (ps per % of detune) | 20.7 | 22.2 | none | 21.1 | 28.8 | 22.6 |
| untrimmed offset (deg) | -35.9 | -13.2 | none | -23.5 | -20.1 | +12.4 |
| centred offset (deg) | 0.23 | 1.46 | none | 0.23 | 0.48 | 2.68 |
| largest trim step (deg) | 1.58 | 3.27 | none | 1.38 | 2.77 | 5.99 |
| trim settling (ns) | 7.5 | 6.7 | none | 33.3 | 2.5 | 3.3 |
| CPU (s) | 827 | 969 | stopped | 682 | 596 | 786 |

The gain is ten to twenty times that of the stage-delay flop (0.9 to 2.9 ps per %), as the architecture predicts. With the detector fitted into the model (commit e8b21e0), tracking_lock came to 0.60 us at tt and 0.44 us at ff and tracking_bandwidth to 0.37 and 1.08 MHz, all met.

### Failures

- **Enable window (cause).** The enable reaches the StrongARM through a phase buffer. At ss and 1.6 GHz tap1 rose 313 to 431 input degrees after the kept decision, past the slave's hold of one input period, so the comparator read the next decision and SAMPLE stayed low on every plateau. The buffer's delay alone moves the enable by about 215 input degrees at 1.6 GHz from ff to ss, against a window of about 180 degrees, so no single tap fits every corner. The input-pair buffer below takes 495 ps at ss, and the model bench at ss with both changes (the run of the detector, buffer and model merges, schematic) stopped at the latch runs in the same way. **Fix (not built):** a third CML latch after the slave, clocked by ring stage 3, which closes 160 to 280 input degrees after the kept decision whatever the buffers do and holds it for two input periods for a StrongARM on tap3. Stages 1, 2 and 4 then need one more dummy gate each.
- **Untrimmed offset.** At the centre the blend crosses after the receiver by an angle that differs at the two input ends, so no fixed clock-path delay removes it at both; three clock-stage loads were tried. The trim carries it.
- **Fast-start ten-cycle run.** With the detector in the substitute at tt and ff, the run started 0.3% slow corrected (-55.3 and -68.9 uV against the model's -56.5 and -71.7 uV), but the run started 0.3% fast moved VCTRL down too (-72.5 and -67.8 uV). The whole deck's detector zero lies more than about 7 ps of blend lag from the one that the settling run and the model share. The cause is not isolated; the candidates are the sine drives of the latch fit, the real blend pairs against the dummies, and the enable timing.

### Hold latch

A later revision of the cell (commit 46f02b9) adds a CML hold latch after the slave, clocked by an equal blend of stages 2 and 3 straight from the ring, and moves the enable to tap2, with dummy pairs on stages 1 and 4. A first attempt clocked from stage 3 alone closed 230 to 359 input degrees after the kept decision at ss and 1.6 GHz and read the next decision at +2.6% of detune. With the blend the latch closed 144 to 268 degrees after the decision at ss and 1.6 GHz and 134 to 262 at tt, and the enable fell at least 173 degrees after the close and 256 degrees before the latch opened again, at both temperatures of ss and tt and both input ends. The detector then decided at ss and 1.6 GHz, with a gain of 20.8 ps per %, a centred offset of 0.39 degrees at code 15, a largest trim step of 1.10 degrees and a trim settling of 52.5 ns (sampler bench, schematic). Three points stay open. At ss and -40 C even code 0 leaves the blend 65 ps (1.6 GHz) and 24 ps (1.2 GHz) after the decision, so the trim does not reach the flip and there is no drift figure. The untrimmed offset grew to -53.0 and -30.6 degrees at ss. ff and the model, loop and power benches were not run with the hold latch, which adds about 0.16 mW. The tt run at 1.6 GHz counted a walking plateau at -6.8% as locked after -5.4% had slipped, so its centre-referred figures are not used.

## Divided-clock presence and slips

The cells at commit c7cb0ea are a CML divide-by-two on the receiver output with one CML-to-CMOS converter for each output (`cml_div2`), a TSPC chain to divide by 64 with weak keepers on its stage outputs (`tspc_chain`), and flops that sample the 2-bit Gray count of the input divided by four on PH4 and PH5 (`slip_sampler`), with dummies on the other taps. The receiver's input bias carries a pull-up on one gate for a deliberate offset of 10.9 to 14.9 mV.

Presence read right wherever it was measured (6 or 8 PRESCK edges in every 16 REFCLK cycles while the input runs, none after it stops, and no movement of a stopped or undriven divider). Slip flags were wrong in 2, 1 and 1 readings at tt and 1.2 GHz, ss and 1.2 GHz and ff and 1.6 GHz, because the two Gray bits change over 187 to 269 input degrees, from unequal rise and fall of their drivers, so about 130 degrees of each input period cannot be sampled. The fix is matched drivers for the two bits and a delay that puts their changes midway between the taps. The undriven receiver rested on the known side in all 10 mismatch samples, but two samples sat only 104 and 110 mV from balance, so the offset must grow past four sigma of the input pair. Failures fixed on the way: the divider did not toggle at ss (low-threshold pairs and followers), one shared converter skewed the Gray bits at ss (a converter for each output), and the undriven chain at ff gave 5 PRESCK edges in 140 ns (keepers).

## Phase buffer with a DC-coupled input pair

The buffer at commit c1af038 senses its stage with an NMOS pair on a 120 uA tail, bleeding PMOS diode loads and two mirrors into one CMOS node. On the ring bench it moved by 74.0, 84.4 and 28.8 ps/V under 10 MHz ripple at tt, ss and ff (750 before) and gave ring_supply of 3.90, 2.84 and 3.94 MHz/V, with the replica half-stage carrying one node's band bank, and every other ring row held. Its delay was 368, 495 and 286 ps, against 250 ps at ss, and the loop's power rose to 9.04 mW at tt. With the stage-delay flop the model bench's calibration then failed at tt, because the flop saw a ring lag of -30.6 ps against its 48 ps trim span, so this buffer waits for the detector. Every variant that met 150 ps/V took over 330 ps at tt, and a faster one needs more mirror current than the power row leaves.

## In the top level

On the integration branch the top level carries the injection phase detector with its hold latch (the cell as of commit 4f8dc9b, with cascoded blend and clock tails), the input-pair phase buffer and the replica half-stage with one ring node's band bank. The presence flops and their outputs PRESENT_A, PRESENT_B and QUARTER stay as on main, so the logic's PRESCK, SLIPA and SLIPB still have no circuit behind them (`presence_circuit`). Main's logic, pump hold bench, ten-cycle runs and sign-off configuration came in unchanged. Main holds the detector's commits up to 46f02b9 with the ours strategy, so a plain merge of the detector's branch brings nothing up to that commit, and its files were taken from that commit by hand.

The model benches were run at every corner at commit 69ddf75 (design note on the slow corner with the hold latch), and every model row is met at every corner. The loop bench was run at every corner at commit 09d9d34, which also carries the phase buffer's low-threshold predriver. Its substitute shows lock at tt and ff, where the settling run settles within 0.2% of the model's centre and both ten-cycle runs correct by about one model packet. At ss both ten-cycle runs correct, but the settling run's detector never toggles.

| Figure | tt | ss | ff |
|---|---|---|---|
| model agreement (%) | 10.5 | 12.5 | 6.1 |
| settling run | locked, +0.078% | not locked, no toggles | locked, +0.183% |
| ten-cycle run 0.3% slow (uV, model) | -55.5 (-56.3) | -44.3 (-45.1) | -68.8 (-71.5) |
| ten-cycle run 0.3% fast (uV, model) | +55.0 (+55.3) | +42.5 (+43.5) | +72.3 (+70.6) |
| loop bench CPU (s) | 642 | 585 | 793 |

The power bench at tt on the same commit gave 9.62 mW (met, 174 s of CPU), up from 9.04 mW with the detector's hold latch and cascodes. The ring bench met every row except the buffer's delay at ss, which stays pending.

| Ring bench, commit 09d9d34 | tt | ss | ff |
|---|---|---|---|
| ring_supply (MHz/V) | 3.23 | 2.92 | 4.61 |
| buffer_supply (ps/V) | 77.5 | 92.6 | 58.3 |
| buffer delay (ps) | 278.5 | 375.7 | 207.1 |
| band overlap (%) | 35.1 | 26.1 | 83.9 |
| band_hold (%) | 16.6 | 7.6 | 5.3 |
| input range (GHz) | 0.44 to 4.44 | 0.30 to 3.29 | 0.78 to 6.31 |
| CPU (s) | 173 | 130 | 208 |

Two faults stood in the way and are recorded in their own notes. The detector's blend pairs follow the ring's common-mode ripple, which the latch fit's sine drives left out, and the reduced decks' dummy pairs loaded the ring less than the detector does (design note on the detector and the stages' common mode). The model bench also stopped at ss in the latch runs and the noise estimate before the hold latch and the longer kick recovery (design note on the slow corner with the hold latch).

The CI run of commit e59814c on a clean clone repeated the sampler figures of commit 3991c3d exactly and gave the model rows at every corner: tracking_lock 0.68 and 0.56 us at tt, 1.10 and 0.59 at ss and 0.44 and 0.40 at ff (1.6 and 1.2 GHz), tracking_bandwidth up to 0.379, 0.220 and 1.164 MHz, random_jitter up to 4.42, 5.63 and 2.00 ps, model_agreement 10.5, 12.5 and 6.1% and lock_asymmetry 1 at every corner. A first clean-clone run of commit bd8692c stopped the model bench at ff after the bench's 15 minutes of wall time, under the load of CI and one more simulation, so the model bench now has the architecture's 30 minutes a corner.

The hold bench failed at tt before that CI run with "no .subckt ipd in the netlist", because its reduced decks now carry the detector and its sign-off entry did not list the `ipd` and `repbuf` cells. The entry now lists them, and the bench gave 4.4e-5 % at tt on the next run.
