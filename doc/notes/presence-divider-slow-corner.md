# Presence divider at the slow corner

## What failed

The first presence divider used standard-threshold NMOS throughout. In scratch runs of the receiver, divider and chain at ss (1.71 V, 125 C, 200 mVpp at 1.6 GHz), the divide-by-two never toggled. Two faults were found in turn.

- Started from its balanced operating point, the CML latch pair stayed balanced (the slave's outputs within 2 uV of each other), because the receiver's output common mode falls to about 1.18 V at ss, while the latch outputs sit near 1.55 V, and the clock pair was pushed towards triode by the track and hold pairs above it.
- Once kicked, the divider ran with 0.26 V of swing, but the CML to CMOS converter never crossed the inverter's trip point. The standard-threshold followers dropped about 0.9 V with body effect at 125 C, which left the converter's tail at 20 mV and its output between 0.98 and 1.22 V.

## Fix

The track and hold pairs of both latches, the followers and the converter's input pair are nfet_01v8_lvt. With them the kicked run at ss divided cleanly, with the converter's output swinging from 0.41 to 1.47 V and the CMOS output rail to rail. In the top level the receiver's deliberate offset breaks the symmetry that held the balanced start in simulation. The presence runs of the sampler bench at every corner cover the divider from then on.
