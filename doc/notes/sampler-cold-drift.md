# Sampler bench: no centred drift at -40 C

## What failed

The `centred_drift` row needs the settling point at -40 and 125 C with the band and trim code found at the corner. At tt and 1.6 GHz (band 3, centre VCTRL 0.858 V) the free-running staircase at -40 C stopped oscillating at its fifth plateau, about 0.88 V. At ss (band 2 at 1.6 GHz and band 4 at 1.2 GHz) the ring did not start at all at -40 C at the corner's centre VCTRL. The bench prints no drift figure there, so the row fails as not measured. At 125 C the same code settled 19.4 input degrees from that temperature's lock centre at tt and 1.6 GHz.

## Cause

This is the ring's `band_hold` fault seen from the sampler. The band chosen at the corner's temperature cannot reach its frequency at -40 C within the VCTRL range where the ring runs, so there is no lock window to centre at that temperature. The sampler and its trim play no part in it.

## Fix

None in the sampler. The row can be measured once the ring holds its band over temperature. The runs are the sampler bench's own (`signoff sim signoff/alnyx.toml sampler --corner tt`, and `--corner ss`, schematic).

## Later

This note describes the ring before its loads became low-threshold devices. With the low-threshold ring the sampler bench finds the lock window at -40 C at tt and ss, and the drift row now fails for the reason given in the note on drift after centring.
