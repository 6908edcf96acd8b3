# Alnyx datasheet

Alnyx recovers the eight sampling phases of a die-to-die receiver from a forwarded clock. The forwarded clock of 1.2 to 1.6 GHz is received by a limiting CML stage and injected into the tail of the first of four replica-biased differential stages. The ring locks to a quarter of the input frequency and gives eight phases 45 degrees apart at 300 to 400 MHz. A bang-bang loop compares the delay of the injected stage with that of the next one and nudges VCTRL by one charge packet every eight ring cycles, so the ring's free-running frequency stays centred in the lock range.

This version of the datasheet covers the schematic with estimated wire loads. No layout is drawn yet, the logic and the interpolator are not built yet, and no figure here comes from the loop model. Each figure names the run that made it.

## Ports

| Port | Direction | Description |
|---|---|---|
| CKP, CKN | in | forwarded clock, 1.2 to 1.6 GHz, 200 to 800 mV peak-to-peak differential, AC-coupled on die into 100 ohm |
| IBIAS | in | 20 uA reference current into the cell |
| INJ_EN | in | 1 connects the injector to the receiver, 0 to its DC bias (band search) |
| BAND0 to BAND2 | in | band code, 7 is the slowest band |
| HOLD | in | 1 closes the charge pump, so VCTRL holds |
| ICP0, ICP1 | in | pump current of 1, 2, 3 or 4 units (about 37.5 nA a unit at tt) |
| TRIM0 to TRIM2 | in | tracking sampler trim, 4 is nominal, about 4.6 ps a step at tt |
| PH0 to PH7 | out | eight phases at 45 degrees, CMOS, 150 fF each |
| SAMPLE | out | tracking sampler decision, 1 when stage 1 is faster than stage 2 |
| PRESENT_A, PRESENT_B | out | presence samplers half an input period apart; they differ while the clock is present |
| DIV | out | divided ring clock (ring / 8) for the band counter |
| VDD, VSS | supply | 1.8 V within 5% |

The code inputs are driven by the logic in the product. In the benches they are static levels.

## Blocks

| Block | Design |
|---|---|
| `cml_rx` | 100 ohm termination at the pads, 0.4 pF coupling into three resistor-loaded NMOS stages (100, 60 and 120 uA), a VCM replica of the output common mode, and the IBIAS diode that gives NBIAS |
| `ring` | four symmetric-load stages with low-threshold input pairs, an injector the size of the tail on every stage (RF on stage 1, VCM on the others), a 1-2-4 MIM bank on every node, a half-scale replica with a 5-transistor amplifier and a start-up |
| `clkbuf` | two self-biased inverters coupled through 11 fF to the stage's nodes, a weak cross-coupled pair, and separate drivers for the 150 fF output and the local taps |
| `bbpd` | a precharged blend node discharged by CKA and CKB, a replica node discharged by DIN, a StrongARM comparator clocked by CKB, and a NAND SR latch |
| `charge_pump` | up and down sources steered to VCTRL or to a dummy node held by a two-stage follower, with dummy switches, and a 5 pF MIM filter from VCTRL to VDD |
| `div8` | three ripple TSPC divide-by-two stages and a NOR3 window decode |

## Closed loop

The figures in this section come from `signoff run signoff/alnyx.toml` at commit f1b5cb2, on the whole transistor deck of the schematic with estimated wire loads, 1.6 GHz and 200 mVpp at the pads through 50 ohm a leg. The settling times were taken again from that run's waveforms with the VCTRL definition of the README.

| Figure | tt | ss | ff |
|---|---|---|---|
| preset band | 4 | 3 | 6 |
| VCTRL at the centre (V) | 0.807 | 0.797 | 0.907 |
| ring gain at the centre (MHz/V) | -1184 | -1372 | -1470 |
| locked over the last 300 ns of 3 us | yes | yes | not finished |
| injection phase spread in the hold window (deg) | 0.46 | 0.25 |  |
| sampler toggles in the hold window | 93 | 102 |  |
| VCTRL peak to peak in the hold window (mV) | 0.13 | 0.10 |  |
| settling, phase / VCTRL (ns) | 962 / 1401 | 22 / 381 |  |
| supply power, loop and eight buffers (mW) | 5.38 | 4.91 |  |
| presence samplers differ at every PH4 edge while locked | yes | yes |  |
| presence samplers agree with no clock | yes | yes |  |
| CPU time of the closed-loop run (s) | 2388 | 1795 | over 3200 |

At ff the closed-loop run had not finished when the bench's 60-minute limit stopped it, so only its preset is given. The ff sampler bench lost injection lock before the sampler flipped, so the loop is expected to leave lock there.

The power bench gives 5.38 mW at tt with the loop locked at the centre, against the specification's 10 mW. The interpolator is not built, so its power is not given.

The tracking sampler's settling point lies away from the lock centre, by 31.3 input degrees at tt and 1.6 GHz (sampler bench of the same run). The loop therefore settles off centre, and its settling time at tt is set by the pump's slew of about 2.2 MHz/us over that distance. The `sampler_offset` row is open.

## Known limits

| Item | State |
|---|---|
| VCTRL range | the ring stops above about 1.0 V at tt and ss; nothing in the cell clamps VCTRL yet |
| supply sensitivity | 179 MHz/V at tt against 10 (ring bench), so the ripple budget does not close |
| fixed band over temperature | a band chosen at one corner does not hold 400 MHz across -40 to 125 C (band_hold) |
| buffer mismatch | about 12 ps sigma of TAP delay between instances, from a scratch run of 12 instances at tt with the earlier 53 fF coupling, against 12 ps for the whole spacing budget; not run again with the present coupling |
| idle buffers | with no clock each buffer draws about 0.19 mW, so about 1.7 mW for nine |


## Block figures

Every figure in this section comes from the block's testbench on the schematic, run as `signoff sim signoff/alnyx.toml tb_BLOCK --corner CORNER` on the committed circuits. Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C).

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

Ring-like drive through 2 kohm at 400 MHz, 150 fF on OUT and 20 fF on TAP. The replica instance takes the receiver's 150 mV CML at 1.6 GHz.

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
