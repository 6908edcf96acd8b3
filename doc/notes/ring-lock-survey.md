# Lock-range bench on the low-threshold ring

The lock-range bench printed no width at ss with the low-threshold ring (`signoff sim signoff/alnyx.toml lockrange --corner ss`, schematic, 200 mVpp).

At 1.2 GHz it chose band 3 and centred VCTRL at 0.835 V, where the ring gain is -605 MHz/V. Its survey on 148 ns plateaus found lock from -7.60% to +5.05% of detune, with slips at -8.45% and +5.90%. The refinement on 232 ns plateaus then found slips at -7.81% and failed at +5.05%, an offset it had counted as locked, so the bench stopped. The lock edges therefore lie between -7.81% and -7.60% and between +4.20% and +5.05%, a full width of about 11.8 to 12.9%, against 2.9 to 3.4% for the first ring. Treat this as a survey, not as a measured width.

At 1.6 GHz the band search stopped before any lock run. Its plateaus are a fixed number of input cycles long, and band 7 runs at 154 MHz at 0.85 V, so a plateau held only two ring crossings.

The width must be measured, at both input ends, once the bench handles a slow band and an edge that moves between survey and refinement.
