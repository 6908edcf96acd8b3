# Ring loads and the pfet threshold

The symmetric loads of the ring are pfet_01v8 devices whose gate sits at VCTRL, so their overdrive is VDD minus VCTRL minus |VT|. The first draft used loads of W=2 L=0.3 and expected the ring to tune over the pump's range of 0.6 to 1.3 V.

## What failed

In the first transistor sweep (scratch deck `sweep.sp`, tt, band 0 and band 7, VCTRL 0.6 to 1.3 V) each tail carried 5 uA at VCTRL 0.9 V and the ring barely oscillated. A device check at tt, ss and ff showed why.

| pfet_01v8, W=1, VSG=VSD=1.0 V | L=0.15 | L=0.3 | L=0.5 |
| --- | --- | --- | --- |
| tt, 27 C | 21.7 uA | 2.5 uA | 0.9 uA |
| ss, 125 C | 28.9 uA | 6.7 uA | 3.3 uA |
| ff, -40 C | 18.7 uA | 0.8 uA | 0.16 uA |

The kit's pfet threshold rises steeply with length, to about 0.9 V at L=0.3. With VDD minus VCTRL between 0.4 and 1.2 V, the loads sit below threshold over most of the intended range.

## Fix

The loads are W=4 L=0.15. At tt the ring then tunes from about 1 GHz at VCTRL 0.6 V (band 0) to between 120 and 215 MHz at 1.0 V, and it stops between 1.0 and 1.1 V, where the loads no longer conduct. You should treat 0.6 to 1.0 V as the usable VCTRL range, and the pump or the band search must keep VCTRL below about 0.98 V. The flicker-noise preference for L of 0.3 um or more cannot be met in the loads. The input pair and the tails use L=0.3 and L=0.5.

Note that the hot corner is the fast one at a given VCTRL, because the threshold falls faster than the mobility near this overdrive.
