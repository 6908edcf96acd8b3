# Injection phase detector

The tracking detector (cell `ipd`, instance Xtrack) decides once a ring cycle whether the receiver's falling crossing comes before or after the crossing of a blend of stage 1 and stage 2. At the lock centre the two meet, so the loop settles at the lock centre apart from the detector's path offset, which the trim takes out at start-up.

## Signal path

| Block | Devices | Purpose |
|---|---|---|
| Blend stage | two equal low-threshold pairs (W=1, L=0.15) on stage 1 and stage 2, one pair of 10 kohm poly loads | sums the two stages, whose blend crosses 22.5 ring degrees after stage 1 |
| Trim | 257 units of 0.13 uA (tt) mirrored from VBN, 256 of them steered by TRIM0..TRIM7 from the stage-1 pair's tail to the stage-2 pair's | moves the blend's crossing between stage 1's and stage 2's |
| Tail cascodes | XM1S and XM2S between each pair and its trim node, and XKS under the clock stage, gates at a diode bias from the unit mirror | hold the trim nodes still while the pair sources follow the ring's common-mode dip at each crossing |
| Clock stage | the blend stage on RXP and RXN with 20 kohm loads and a 12 kohm common resistor | clocks the master one blend-stage delay plus one master time constant after the receiver |
| Master | CML latch (low-threshold data and cross pairs, 10 kohm loads, tail at VBN) | decides on the clock stage's falling crossing |
| Slave | CML latch clocked by RXP and RXN directly | holds each decision for one input period |
| Hold clock stage | two equal low-threshold pairs on stage 2 and stage 3, 15 uA each from VBN, with the clock stage's loads | crosses 90 input degrees after stage 2, with the clock stage's common-mode drop |
| Hold latch | CML latch equal to the slave, clocked by the hold clock stage | keeps the decision that the slave holds at the hold clock's rising crossing for two input periods |
| Strongarm and SR latch | the back end of the old sampling flop, clocked by the enable tap | reads the hold latch and keeps one decision a ring cycle as a static CMOS level |

No CMOS gate lies between the ring or the receiver and the master's decision, or between the ring and the hold latch's clock. Every resistor in the data and clock paths is the same high-resistance poly, so the two paths' RC delays move together with corner and temperature. Without the cascodes the trim units' drain capacitance took the blend stage's tail current at every crossing, and its delay doubled from 125 to -40 C at ss (note on the detector's cold timing). The tails of the latches and the trim units follow VBN, so the detector's current follows the ring's.

## Ports

| Port | Direction | Description |
|---|---|---|
| S1P, S1N, S2P, S2N | in | stage 1 and stage 2 outputs of the ring |
| S3P, S3N | in | stage 3 outputs of the ring, for the hold clock |
| RXP, RXN | in | receiver output, the nets that drive the injector |
| VBN | in | the ring's tail bias |
| EN | in | enable, the tap of one phase buffer (tap2 in the top level) |
| DIV4 | in | high for divide-by-four; low cuts off the stage-2 pair, whose units then join stage 1 |
| TRIM0..TRIM7 | in | trim code, static CMOS levels from the logic |
| Q, QB | out | SAMPLE and its complement, to the pump's DN and UP |

Q is high when the blend is still below zero at the decision, which asks the pump to lower VCTRL and speeds the ring up. A higher code moves the blend's crossing later, toward stage 2's, and so moves the flip to a lower detune.

## Loads on the ring

Stages 3 and 4 carry dummy pairs equal to the blend pairs, with a tail at VBN that carries one pair's share at mid code, and stages 1 and 4 carry dummy pairs equal to the hold clock pairs, so every ring node sees two pair gates. Every tap other than tap2 carries a dummy of the strongarm's clock gates (an NMOS of W=3 and a PMOS of W=1.68).

## Enable timing

The slave's output holds the decision made at a clock-stage falling crossing from just after that crossing until just after the next one. The hold latch closes on the hold clock's rising crossing, which must fall inside that input period, and then holds the kept decision for two input periods whatever the phase buffers do. The strongarm reads it on the enable's rising edge, which must fall inside the hold with margin before the hold latch opens again, for every injection phase inside the lock range. The sampler bench prints, for every held plateau, how many input degrees the hold latch closes after the kept decision, and how far the enable lies after the close and before the opening.

## Loop model

The model should read the detector as a sign of the injection phase less its path offset:

- the flip at mid code (`sampler.signed_offset_deg`) and its temperature drift with the centring code (`sampler.centred_drift_deg`);
- the trim step (`sampler.trim_step_deg`, input degrees a code, nearly uniform because the trim interpolates between two ring phases) and its range (`sampler.trim_range_deg`);
- the gain at the centre (`sampler.gain_ps_per_pct`), which converts a timing error into detune;
- the aperture (`sampler.aperture_ps`), the blend timing at which the kept decision changes, which is the path offset that the trim takes out.

The held codes read at tt and ff changed cleanly from low to high, but at ss and 125 C the decision depends on the codes read before over about 12 ps of blend timing (note on the detector's aperture drift). The noise of the latch is not simulated.
