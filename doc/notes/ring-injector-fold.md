# Injector current and the tuning fold

The injector of stage 1 and the dummy injectors of stages 2 to 4 each sit in series with their own current source, and the source node of the stage 1 injector is held by a MIM capacitor. The DC current then no longer depends on VCM, and the injector runs at a low overdrive, which gives a large 4f0 current for its DC share.

## What failed

The first version took the injector DC current from NBIAS mirrors, 60 uA in every stage. The band table at tt (scratch deck `table.sp`, first pass) was not monotonic above VCTRL 0.9 V.

| band 0 at tt | 0.8 V | 0.9 V | 1.0 V | 1.1 V |
| --- | --- | --- | --- | --- |
| NBIAS-mirrored injector sources | 564 MHz | 377 MHz | 485 MHz | 709 MHz |
| VBN-mirrored injector sources | 571 MHz | 381 MHz | 215 MHz | stopped |

At high VCTRL the loads need less current than the fixed injectors carry. The tails cut off, the replica loses control of the low level, and the ring speeds up again as the control loads turn off. A tracking loop that crosses the fold would run VCTRL to the rail.

## Fix

The injector sources are now mirrored from VBN with the same size as the tail (W=4 L=0.5), so the injector carries about half of every stage's current at every VCTRL and the replica keeps control until the ring stops. The frequency now falls monotonically with VCTRL in every band at tt, ss and ff until the ring stops. With 120 mV at the injector source, the lock range at 1.6 GHz is 4.5 to 5.0 % at tt and 2.9 to 3.4 % at ss, against 3.0 to 3.4 % at ss before the change.
