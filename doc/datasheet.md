# Alnyx datasheet

Alnyx recovers the eight sampling phases of a die-to-die receiver from a forwarded clock. The forwarded clock of 1.2 to 1.6 GHz is received by a limiting CML stage and injected into the tail of the first of four replica-biased differential stages. The ring locks to a quarter of the input frequency and gives eight phases 45 degrees apart at 300 to 400 MHz. A bang-bang loop reads the injection phase itself, with a latch that samples a blend of stages 1 and 2 on the receiver's edge, and nudges VCTRL by one charge packet every eight ring cycles, so the ring's free-running frequency stays centred in the lock range.

This version of the datasheet covers the schematic with estimated wire loads and the calibration logic before placement. No layout is drawn yet, and the interpolator is not built yet. Each figure names the run that made it and says whether it comes from the schematic or the loop model.

## Ports

| Port | Direction | Description |
|---|---|---|
| CKP, CKN | in | forwarded clock, 1.2 to 1.6 GHz, 200 to 800 mV peak-to-peak differential, AC-coupled on die into 100 ohm |
| IBIAS | in | 20 uA reference current into the cell |
| INJ_EN | in | 1 connects the injector to the receiver, 0 to its DC bias (band search) |
| BAND0 to BAND2 | in | band code, 7 is the slowest band |
| HOLD | in | 1 closes the charge pump, so VCTRL holds |
| FORCE, FDIR | in | with FORCE high the pump puts out one packet a divided cycle in the FDIR direction (high raises VCTRL), ignoring the sampler |
| PRESET | in | 1 drives VCTRL to its preset of about 0.45 VDD through a switched divider in the pump, as the logic does in reset and through the band search; the divider draws about 52 uA at tt while PRESET is high (charge pump testbench, schematic) and nothing while it is low |
| ICP0, ICP1 | in | pump current of 1, 2, 3 or 4 units for codes 0 to 3, about 116 nA at code 1 (two units) at tt (model bench pump run in the CI run of commit bc94d3f, schematic) |
| TRIM0 to TRIM7 | in | injection phase detector trim, a high bit moves its binary units of blend current from stage 1 to stage 2; 128 is the mid code, about 0.7 input degrees a code on average and 173 to 179 input degrees over the range (sampler bench, schematic, commit 3991c3d) |
| PH0 to PH7 | out | eight phases at 45 degrees, CMOS, 150 fF each |
| SAMPLE | out | injection phase detector decision, held for a ring cycle: 1 when the blend of stages 1 and 2 crosses after the detector's aperture, taken from the receiver's edge |
| PRESENT_A, PRESENT_B | out | presence samplers on TAP4 and TAP5, half an input period apart, that sample a replica of the receiver's output; they are meant to differ while the clock is present (see Known limits) |
| QUARTER | out | presence sampler at the blend of PH4 and PH5, the second bit of the Gray phase count |
| DIV | out | divided ring clock (ring / 8) for the band counter |
| VDD, VSS | supply | 1.8 V within 5% |

The code inputs are driven by the logic in the product. In the benches they are static levels.

## Blocks

| Block | Design |
|---|---|
| `cml_rx` | 100 ohm termination at the pads, 0.4 pF coupling into three resistor-loaded NMOS stages (100, 60 and 120 uA), a VCM replica of the output common mode, and the IBIAS diode that gives NBIAS |
| `ring` | four symmetric-load stages with pfet_01v8_lvt loads at L=0.35 um and low-threshold input pairs, an injector the size of the tail on every stage (RF on stage 1, a VDD-referred copy of VCM on the others), a 1-2-4 MIM bank on every node, a half-scale replica with a folded-cascode amplifier and a start-up |
| `clkbuf` | an NMOS input pair on the stage's nodes with a 120 uA tail from a resistor reference, bleeding PMOS diode loads, two mirrors into one CMOS node, a low-threshold skewed predriver, and separate drivers for the 150 fF output and the local tap |
| `repbuf` | the earlier AC-coupled buffer (two self-biased inverters coupled through 53 fF, a weak cross-coupled pair), kept as the replica of the receiver's output that clocks the presence flops |
| `ipd` | the injection phase detector: two equal low-threshold pairs of stages 1 and 2 on one 10 kohm poly load with cascoded tails, a CML clock stage on the receiver's output, a CML master and slave, a CML hold latch clocked by the blend of stages 2 and 3, a StrongARM comparator enabled from TAP2 with an SR latch, an 8-bit binary trim of units from VBN, and a switch that drops the stage-2 pair for the divide-by-two mode |
| `bbpd` | the three presence samplers: a precharged blend node discharged by CKA and CKB, an 8-bit trim of binary current sinks on the blend node behind one cascode, a replica node discharged by DIN, a StrongARM comparator clocked by CKB, and a NAND SR latch |
| `charge_pump` | up and down sources steered to VCTRL or to a dummy node held by a two-stage follower, with dummy switches, FORCE and FDIR steering gates, a 5 pF MIM filter from VCTRL to VDD, and a divider of thirteen poly units switched onto VCTRL by PRESET |
| `div8` | three ripple TSPC divide-by-two stages and a NOR3 window decode |

## Closed loop

The figures in this section come from the clean-clone CI run of commit a13efab (`signoff run signoff/alnyx.toml`). Schematic figures come from transistor runs with estimated wire loads at 200 mVpp at the pads through 50 ohm a leg, at 1.6 GHz unless two figures are given for 1.6 / 1.2 GHz. Model figures come from the loop model fitted at each corner to block runs of the same schematic.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| loop locked, substitute: settling run and both ten-cycle runs | yes | no: the settling run's detector never toggles | yes | schematic (settling run on the fitted behavioural ring) |
| VCTRL preset (V) | 0.810 | 0.775 | 0.849 | schematic, model bench preset deck |
| power-up: VCTRL after a 10 ns ramp, at the corner / at its other temperature extreme (V) | 0.868 | 0.881 / 0.853 | 0.874 / 0.892 | schematic, startup bench |
| preset band and trim code at 1.6 GHz | 3, 150 | 1, 133 | 6, 149 | model calibration |
| settling run, VCTRL within 0.25 mV (ns) and detune at the end (%) | 331, +0.07 | not settled, -0.03 | 46, +0.25 | schematic, fitted behavioural ring |
| ten-cycle packets from 0.3% slow / fast (uV; model) | -55.5 / +54.9 (-56.2 / +55.3) | -44.3 / +42.5 (-45.0 / +43.4) | -69.3 / +70.9 (-71.8 / +70.8) | schematic, whole deck |
| supply power, loop and eight buffers (mW) | 9.62 | | | schematic, power bench |
| full lock width (%) | 8.4 / 11.2 | 8.8 / 12.8 | 5.8 / 11.5 | schematic (ss from the lock-range bench, tt and ff from the model bench's Adler fit) |
| injection shift of the free-running ring at 1.6 GHz (%) | -1.28 | -1.36 | -0.63 | schematic, Adler fit |
| pump current at code 1, up (nA) | 116 | 91 | 149 | schematic, model bench pump run |
| tracking lock from hand-over (us) | 0.68 / 0.56 | 0.60 / 0.83 | 0.44 / 0.37 | model |
| tracking bandwidth (MHz) | 0.379 / 0.365 | 0.169 / 0.220 | 0.963 / 0.796 | model |
| added random jitter, 10 kHz to 150 MHz (ps rms) | 4.45 / 4.09 | 5.61 / 4.62 | 1.68 / 1.98 | model estimate |
| model against transistors, 45 degree phase step (% rms) | 9.4 | 11.1 | 7.5 | model and schematic |
| detector gain at the centre (ps per % of detune) | 16.8 / 18.3 | 20.2 / 16.1 | 32.5 / 22.7 | schematic, sampler bench |
| detector offset at mid code (input degrees, before trim) | 18.6 / 15.1 | 5.2 / 22.3 | 15.4 / none | schematic, sampler bench |
| detector offset after centring (input degrees, after trim) | 1.20 / 1.62 | 0.69 / 1.30 | 1.28 / 3.04 | schematic, sampler bench |
| centring code | 148 / 143 | 119 / 151 | 140 / 149 | schematic, sampler bench |
| drift of the centred offset at the other temperature extreme (input degrees, after trim) | 20.0 / 29.3 | 0.82 / 1.30 | none / 3.04 | schematic, sampler bench |
| largest trim step (input degrees) | 1.73 / 1.73 | 1.38 / 1.51 | 2.18 / 5.52 | schematic, sampler bench |
| trim settling (ns) | 5.0 / 6.7 | 10 / 10 | 2.5 / 3.3 | schematic, sampler bench |
| phase buffer delay, stage 1 to PH0 (ps) | 278.5 | 375.7 | 207.1 | schematic, ring bench |
| phase buffer delay under 10 MHz supply ripple (ps/V) | 77.5 | 92.6 | 58.3 | schematic, ring bench |

The whole-transistor loop at tt, run on commit 653f527 before the pump had its preset divider, locked from the model's calibration 0.3% fast and 60 input degrees off, with VCTRL settled after 421 ns and 9.63 mW of supply power (2546 s of CPU). CI runs the specification's substitute at every corner. At ss its ten-cycle runs correct from both sides, but its settling run does not lock, because the detector in that run reads the blend about 5 ps beyond the fit's threshold. The interpolator is not built, so its power is not given.

## Calibration logic

The logic is synthesisable SystemVerilog with `alnyx_ctrl` as its top, described in `doc/logic.md` with its ports, registers and calibration sequence. It runs the band search, the fine step, the centring walk with the trim search and the closing count, then hands the pump to the sampler. Its registers sit on an APB port on REFCLK: CTRL (0), TARGET (1 and 2), BAND (3), STATUS (4), PICODE (5), TRIM (6), EDGES (7 and 8), LIMIT (9 and 10, reset 4096), ASYM (11) and LOCK (12, reset 8). It takes clock presence from PRESCK, the receiver's clock divided by 64, counted on both edges over a sliding window of 16 REFCLK cycles, and slips from SLIPA and SLIPB, a Gray count of the input divided by four sampled on two phase taps, against a reference set learnt after every lock acquisition. The analog top level does not give these inputs yet (see Known limits). Mapped to sky130_fd_sc_hd at tt the logic takes 20,840 um2 with 403 flip-flops before placement (an estimate from the logic bench's Yosys mapping, not a routed area), against the 10,000 um2 of the architecture's budget, so `logic_area` is pending. The logic bench passes all 456 checks of its 59 cases with no failure, and no output is unknown after reset (CI run of commit d0a2b22).

## Known limits

| Item | State |
|---|---|
| VCTRL range | the ring's control range is 0.6 to 1.1 V, and it stops above about 1.1 V; nothing in the cell clamps VCTRL yet |
| supply sensitivity | 3.23, 2.92 and 4.61 MHz/V at tt, ss and ff at stage 1 (4.37, 1.76 and 6.02 at PH0) against 10, with the band bits driven from the rippling supply (ring bench, schematic, CI run of commit e59814c) |
| ff band placement | at ff, 300 MHz lies only in band 7, near VCTRL 0.99 V, close to where the ring stops; about 30% more capacitance in the bank would centre it (ring bench, schematic, run at commit dee632b of the ring's design) |
| clock present | PRESENT_A and PRESENT_B read alike inside the lock range at tt and 1.2 GHz and at ff and 1.6 GHz (sampler bench's presence scan, schematic, CI run of commit bc94d3f), so the clock-present signal can read a present clock as absent; the logic already takes PRESCK, SLIPA and SLIPB from the divided-clock presence circuit, which is designed but not yet in the top level |
| pump hold | with HOLD asserted VCTRL moves by 1.6e-6, 4.4e-3 and 1.6e-4 % of the ring frequency over 10 us at tt, ss and ff (hold bench, schematic, CI run of commit d0a2b22), mostly from the preset divider's switches at ss and 125 C; the kit's MOSFET models carry no gate leakage |
| detector trim | at ff and 1.2 GHz the trim steps by up to 5.52 input degrees a code near the centring code, where the blend pairs hand over from stage 1 to stage 2, and at ff and 1.6 GHz the drift at 125 C is not measured (sampler bench, schematic, CI run of commit e59814c) |
| phase buffer delay | 375.7 ps at ss against the architecture's 250 ps (ring bench, schematic, CI run of commit e59814c) |
| phase spacing | PH0 and PH4, the injected stage's phases, come early, so the schematic's buffered phases already miss the 12 ps at 1.6 GHz without mismatch, and miss it further with mismatch; the mismatch bench of the specification and the extracted ring are not built yet |
| idle buffers | the input-pair phase buffer's tail and mirrors draw their current with or without a clock; its idle power has not been measured |


## Block figures

Every figure in this section comes from the block's testbench on the schematic, run then as `signoff sim signoff/alnyx.toml tb_BLOCK --corner CORNER` (now `make tb-BLOCK`, plain ngspice with the kit's tt models). The tables of the ring, the sampling flop and the charge pump were made on the previous circuits (pfet_01v8 loads, the 3-bit trim, no FORCE or FDIR) and were not run again on the present ones at every corner; CI does not run the block testbenches, because no row uses them. Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C).

### Receiver (`tb_cml_rx`)

Sine inputs at the pads through 50 ohm a leg, 20 fF plus route on each output.

| Figure | tt | ss | ff |
|---|---|---|---|
| OUTP amplitude, 200 mVpp at 1.6 GHz (mV) | 150 | 138 | 163 |
| OUTP amplitude, 800 mVpp at 1.6 GHz (mV) | 164 | 155 | 173 |
| limit ratio, worse of 1.2 and 1.6 GHz | 1.09 | 1.12 | 1.07 |
| output common mode (V) | 1.30 | 1.13 | 1.46 |
| VCM less the output mean (mV) | 3.2 | 4.5 | 2.6 |
| pad to output delay at 1.6 GHz (ps) | 284 | 318 | 248 |
| power, IBIAS included (mW) | 0.54 | 0.50 | 0.58 |

### Ring (`tb_ring`)

20 fF on every ring node, injection gated off unless stated, receiver output modelled as 1.5 kohm sources.

| Figure | tt | ss | ff |
|---|---|---|---|
| band 0 at VCTRL 0.8 V (MHz) | 571 | 529 | 862 |
| band 7 at VCTRL 0.8 V (MHz) | 237 | 200 | 406 |
| gain near 400 MHz in band 2 (MHz/V) | 1470 | 1330 | 1650 |
| VCTRL for 400 MHz in band 2 (V) | 0.808 | 0.775 | 0.950 |
| replica error, rep less VCTRL (mV) | 4.0 | 3.3 | 4.8 |
| locked to 1.6 GHz at that point | yes | yes | yes |
| power at 400 MHz, reference included (mW) | 1.37 | 1.39 | 0.84 |

The ring stops oscillating above about 1.0 V of VCTRL at tt and ss, so VCTRL must stay between 0.6 and 1.0 V. The lock range at 1.6 GHz with 120 mV at the injector, taken from a chirp of 6% a microsecond in a scratch run of the ring's designer, was 4.5 to 5.0% full width at tt and 2.9 to 3.4% at ss. That run is not a bench of the project, and the `lock_range` row is not built yet.

### Phase buffer (`tb_clkbuf`)

Ring-like drive through 2 kohm at 400 MHz, 150 fF on OUT and 20 fF on TAP. The replica instance takes the receiver's 150 mV CML at 1.6 GHz. The table below is of the earlier AC-coupled buffer, which is now `repbuf`; the input-pair buffer's delay and supply slope come from the ring bench (Closed loop), and its testbench figures at every corner have not been taken.

| Figure | tt | ss | ff |
|---|---|---|---|
| delay to OUT (ps) | 376 | 524 | 195 |
| delay to TAP (ps) | 299 | 436 | 135 |
| OUT duty (%) | 51.0 | 50.6 | 51.4 |
| OUT delay change for a 20 mV supply step (ps) | -12.5 | -12.5 | -10.8 |
| input capacitance (fF) | 3.9 | 3.9 | 4.2 |
| power of one instance (mW) | 0.35 | 0.32 | 0.41 |
| replica TAP swing at 1.6 GHz (V) | 1.84 | 1.71 | 1.94 |
| replica TAP less phase TAP (ps) | 86 | 16 | 181 |

### Sampling flop (`tb_bbpd`)

CKA and CKB 45 ring degrees apart at 400 MHz, DIN at 1.6 GHz, trim code 4.

| Figure | tt | ss | ff |
|---|---|---|---|
| offset of the flip from the blend midpoint (ps) | 0.0 | 2.5 | -2.7 |
| trim step (ps) | -4.4 | -4.4 | -5.6 |
| offset with CKA tied to CKB (ps) | 0.6 | 5.8 | -2.1 |
| clock to Q (ps) | 406 | 525 | 310 |
| clock to Q within about 1 ps of the threshold (ps) | 480 | 600 | 351 |
| power (mW) | 0.084 | 0.076 | 0.094 |

### Charge pump (`tb_charge_pump`)

ICP code 1, a window of 2.5 ns, 5 pF filter.

| Figure | tt | ss | ff |
|---|---|---|---|
| packet up / down at 1.0 V (uV) | 36.6 / -38.1 | 28.3 / -29.2 | 47.8 / -49.5 |
| worst up/down mismatch over 0.7 to 1.3 V (%) | -6.5 | -5.7 | -8.6 |
| drift with HOLD set (uV/us) | 5.8 | 2.5 | -10.6 |
| ICP up, codes 0 to 3 (nA) | 38 / 75 / 111 / 149 | 33 / 66 / 102 / 135 | 43 / 86 / 123 / 165 |
| power (mW) | 0.009 | 0.008 | 0.010 |

### Divider (`tb_div8`)

CLK at 400 MHz through 1 kohm, five further instances started from conflicting states.

| Figure | tt | ss | ff |
|---|---|---|---|
| CLK periods per DIV period | 8.000 | 8.000 | 8.000 |
| WIN width (CLK periods) | 1.002 | 1.003 | 1.004 |
| WIN pulses per DIV period | 1 | 1 | 1 |
| start states that failed to divide by 8 | 0 | 0 | 0 |
| CLK to WIN rise (ps) | 188 | 244 | 144 |
| power (mW) | 0.033 | 0.031 | 0.036 |
