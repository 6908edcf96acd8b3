# bbpd: the 8-bit trim as a current on the blend node

The trim draws current from the blend node through binary-weighted NMOS sinks, one per TRIM bit, and a PMOS anchor sources 128 steps back into the same node. The net current is zero at code 127, one step from the mid code 128. A lower code sinks more, the blend falls sooner, and the flop flips for an earlier DIN. Each sink has its source on its own TRIM line, so a low bit turns it on and a high bit leaves it off without a switch. A cascode (XK) holds all sink drains at about 0.55 V and puts one small drain on the blend.

The sinks come from three segments of equal unit devices (64, 8 and 1 step a unit), because the kit bins nfet_01v8 at w=0.42 only up to L=20 um and the ratio of differently sized devices moved between bins. The replica node carries an idle copy of the cascode's and the anchor's drains in place of the old varactor copies, and the 0.5 fF on rblend that centred the offset at tt is gone.

## What failed on the way

Each attempt below was a flop ramp (clocks as PH7 and PH1 edges through 1 kohm, DIN moving 2 or 2.5 ps a ring period, 1.6 GHz input) at tt, run with plain ngspice outside the project tree on the committed cells of that moment.

| Attempt | Codes 0 / 64 / 128 / 192 / 255 (ps of DIN lag at the flip) | Cause |
|---|---|---|
| LSBs weighted by length up to L=64 | no model above L=20 at w=0.42 | the kit has no bin there |
| LSBs weighted by length, L up to 20 | -22 / -6 / +10 / +26 / +50 (4 ps resolution) | the long devices carried about 1.5 times their share, so code 192 sank more than 191 |
| three unit segments, PMOS anchor w=0.84 L=2 | +5 / +19 / +31 / +45 / +61, with 63 to 64 and 191 to 192 going backwards | see the next two rows |
| the same with sinks switched on by DIN | -51 / -45 / -41 / -35 / +5 | the switched sources kicked the bias nodes, so the low segments worked several times harder |
| the same with a cascode and a w=4 L=4 anchor | about +150 at every code | the anchor runs in triode while the blend is near VDD, and its channel (about 60 fF) loaded the blend |
| cascode, minimum anchor (committed) | -21.25 / -11.25 / +1.25 / +13.75 / +26.25 | |

Two causes were found by probing the blend and the device currents. Without the cascode the sinks at L=2 lost about 40% of their current as the blend fell from 1.8 to 1.0 V, while the anchor's current rose as the blend left VDD, so the two did not cancel at the mid code even though they were equal at DC. A large anchor adds its triode channel to the blend for the first 100 ps of each window, which shifts the flip far more than its current does.

The committed cell gives a monotonic trim of about 0.19 ps a step and 47.5 ps over the whole code range at tt and at ss (flop ramps of 2.5 ps resolution at codes 0, 127, 128 and 255 at ss). The sampler bench prints the step and range at every corner from its own flop runs.

## Run that showed it

Flop ramps with `FlopRamp` of the model bench, at tt and ss, on the committed cells. The sampler bench (`signoff sim signoff/alnyx.toml sampler --corner tt`) repeats them at 0.25 ps resolution.
