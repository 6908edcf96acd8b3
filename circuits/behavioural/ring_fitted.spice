* Fitted behavioural ring with phase buffers
.subckt ring_fitted INJP INJN VCTRL S1P S1N S2P S2N S3P S3N VBN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VDD VSS
+ fin=1.6e9 half=16e6 shift=1 offset=0 slope=0 buffer=200e-12 edge=0.057
+ vbn=0.9
+ d1c1=0 d1s1=0 d1c3=0 d1s3=0 d1c5=0 d1s5=0 d1c7=0 d1s7=0 d1c9=0 d1s9=0 d1c11=0 d1s11=0
+ m1=1.23 c1h2=0 s1h2=0 c1h4=0 s1h4=0 c1h6=0 s1h6=0 c1h8=0 s1h8=0
+ d2c1=0 d2s1=0 d2c3=0 d2s3=0 d2c5=0 d2s5=0 d2c7=0 d2s7=0 d2c9=0 d2s9=0 d2c11=0 d2s11=0
+ m2=1.23 c2h2=0 s2h2=0 c2h4=0 s2h4=0 c2h6=0 s2h6=0 c2h8=0 s2h8=0
+ d3c1=0 d3s1=0 d3c3=0 d3s3=0 d3c5=0 d3s5=0 d3c7=0 d3s7=0 d3c9=0 d3s9=0 d3c11=0 d3s11=0
+ m3=1.23 c3h2=0 s3h2=0 c3h4=0 s3h4=0 c3h6=0 s3h6=0 c3h8=0 s3h8=0
+ v0=0.75 f0=4e8 v1=0.8 f1=4e8 v2=0.85 f2=4e8 v3=0.9 f3=4e8 v4=0.95 f4=4e8 v5=1.0 f5=4e8

* free-running frequency at VCTRL, band curve of the corner with the DC shift of injection
Bfree free VSS V = {shift} * pwl(V(VCTRL), {v0}, {f0}, {v1}, {f1}, {v2}, {f2}, {v3}, {f3}, {v4}, {f4}, {v5}, {f5})

* ring phase in cycles: the nominal ramp plus the integral of the frequency error
Cdrift drift VSS 1n
Bdrift VSS drift I = 1e-9 * (V(free) + {half} * V(sinpsi) - {fin} / 4)
Bphase phase VSS V = {fin} / 4 * time + V(drift)

* Mix the receiver's differential output with the ring's fourth harmonic and low-pass both products twice.
* The poles at the ring rate pass the injection phase within a nanosecond and leave
* under 2% of the input rate on it.
Bmixi mixi VSS V = (V(INJP) - V(INJN)) * cos(6.283185307179586 * 4 * V(phase))
Bmixq mixq VSS V = (V(INJP) - V(INJN)) * sin(6.283185307179586 * 4 * V(phase))
Ri1 mixi i1 1k
Ci1 i1 VSS {1 / (6.283185307179586 * 1000 * fin / 4)}
Ri2 i1 i2 1k
Ci2 i2 VSS {1 / (6.283185307179586 * 1000 * fin / 4)}
Rq1 mixq q1 1k
Cq1 q1 VSS {1 / (6.283185307179586 * 1000 * fin / 4)}
Rq2 q1 q2 1k
Cq2 q2 VSS {1 / (6.283185307179586 * 1000 * fin / 4)}

* Adler's pull, a sine of the injection phase whatever the injected amplitude
Bsinpsi sinpsi VSS V = -V(q2) / sqrt(V(i2) * V(i2) + V(q2) * V(q2) + 1e-8)

* detune (% of the ring rate, positive for a fast free-running ring), smoothed for the lag
Bdetune detune_raw VSS V = -100 * {half} * V(sinpsi) / ({fin} / 4)
Rd1 detune_raw d1 1k
Cd1 d1 VSS {1 / (6.283185307179586 * 1000 * fin / 40)}
Rd2 d1 detune 1k
Cd2 detune VSS {1 / (6.283185307179586 * 1000 * fin / 40)}

* Place the blend's rising crossing, in ring cycles after the ring phase's own zero.
* With the blend fixed to the ring phase its lag on the receiver's falling crossing
* already follows the injection phase, so slope is only the fitted slope's excess over that.
Bblend blend VSS V = {fin} / 4 * 1e-12 * ({offset} + {slope} * V(detune)) + 0.0625

* Shape each stage's difference and common mode as the lock run did, in ring cycles after the blend's crossing.
* The detector's blend pairs follow both, so sines on a steady common mode would move its flip.
Bcm1 cm1 VSS V = {m1} + {c1h2} * cos(6.283185307179586 * 2 * (V(phase) - V(blend))) + {s1h2} * sin(6.283185307179586 * 2 * (V(phase) - V(blend))) + {c1h4} * cos(6.283185307179586 * 4 * (V(phase) - V(blend))) + {s1h4} * sin(6.283185307179586 * 4 * (V(phase) - V(blend))) + {c1h6} * cos(6.283185307179586 * 6 * (V(phase) - V(blend))) + {s1h6} * sin(6.283185307179586 * 6 * (V(phase) - V(blend))) + {c1h8} * cos(6.283185307179586 * 8 * (V(phase) - V(blend))) + {s1h8} * sin(6.283185307179586 * 8 * (V(phase) - V(blend)))
Bcm2 cm2 VSS V = {m2} + {c2h2} * cos(6.283185307179586 * 2 * (V(phase) - V(blend))) + {s2h2} * sin(6.283185307179586 * 2 * (V(phase) - V(blend))) + {c2h4} * cos(6.283185307179586 * 4 * (V(phase) - V(blend))) + {s2h4} * sin(6.283185307179586 * 4 * (V(phase) - V(blend))) + {c2h6} * cos(6.283185307179586 * 6 * (V(phase) - V(blend))) + {s2h6} * sin(6.283185307179586 * 6 * (V(phase) - V(blend))) + {c2h8} * cos(6.283185307179586 * 8 * (V(phase) - V(blend))) + {s2h8} * sin(6.283185307179586 * 8 * (V(phase) - V(blend)))
Bcm3 cm3 VSS V = {m3} + {c3h2} * cos(6.283185307179586 * 2 * (V(phase) - V(blend))) + {s3h2} * sin(6.283185307179586 * 2 * (V(phase) - V(blend))) + {c3h4} * cos(6.283185307179586 * 4 * (V(phase) - V(blend))) + {s3h4} * sin(6.283185307179586 * 4 * (V(phase) - V(blend))) + {c3h6} * cos(6.283185307179586 * 6 * (V(phase) - V(blend))) + {s3h6} * sin(6.283185307179586 * 6 * (V(phase) - V(blend))) + {c3h8} * cos(6.283185307179586 * 8 * (V(phase) - V(blend))) + {s3h8} * sin(6.283185307179586 * 8 * (V(phase) - V(blend)))
Bdiff1 diff1 VSS V = {d1c1} * cos(6.283185307179586 * 1 * (V(phase) - V(blend))) + {d1s1} * sin(6.283185307179586 * 1 * (V(phase) - V(blend))) + {d1c3} * cos(6.283185307179586 * 3 * (V(phase) - V(blend))) + {d1s3} * sin(6.283185307179586 * 3 * (V(phase) - V(blend))) + {d1c5} * cos(6.283185307179586 * 5 * (V(phase) - V(blend))) + {d1s5} * sin(6.283185307179586 * 5 * (V(phase) - V(blend))) + {d1c7} * cos(6.283185307179586 * 7 * (V(phase) - V(blend))) + {d1s7} * sin(6.283185307179586 * 7 * (V(phase) - V(blend))) + {d1c9} * cos(6.283185307179586 * 9 * (V(phase) - V(blend))) + {d1s9} * sin(6.283185307179586 * 9 * (V(phase) - V(blend))) + {d1c11} * cos(6.283185307179586 * 11 * (V(phase) - V(blend))) + {d1s11} * sin(6.283185307179586 * 11 * (V(phase) - V(blend)))
Bdiff2 diff2 VSS V = {d2c1} * cos(6.283185307179586 * 1 * (V(phase) - V(blend))) + {d2s1} * sin(6.283185307179586 * 1 * (V(phase) - V(blend))) + {d2c3} * cos(6.283185307179586 * 3 * (V(phase) - V(blend))) + {d2s3} * sin(6.283185307179586 * 3 * (V(phase) - V(blend))) + {d2c5} * cos(6.283185307179586 * 5 * (V(phase) - V(blend))) + {d2s5} * sin(6.283185307179586 * 5 * (V(phase) - V(blend))) + {d2c7} * cos(6.283185307179586 * 7 * (V(phase) - V(blend))) + {d2s7} * sin(6.283185307179586 * 7 * (V(phase) - V(blend))) + {d2c9} * cos(6.283185307179586 * 9 * (V(phase) - V(blend))) + {d2s9} * sin(6.283185307179586 * 9 * (V(phase) - V(blend))) + {d2c11} * cos(6.283185307179586 * 11 * (V(phase) - V(blend))) + {d2s11} * sin(6.283185307179586 * 11 * (V(phase) - V(blend)))
Bdiff3 diff3 VSS V = {d3c1} * cos(6.283185307179586 * 1 * (V(phase) - V(blend))) + {d3s1} * sin(6.283185307179586 * 1 * (V(phase) - V(blend))) + {d3c3} * cos(6.283185307179586 * 3 * (V(phase) - V(blend))) + {d3s3} * sin(6.283185307179586 * 3 * (V(phase) - V(blend))) + {d3c5} * cos(6.283185307179586 * 5 * (V(phase) - V(blend))) + {d3s5} * sin(6.283185307179586 * 5 * (V(phase) - V(blend))) + {d3c7} * cos(6.283185307179586 * 7 * (V(phase) - V(blend))) + {d3s7} * sin(6.283185307179586 * 7 * (V(phase) - V(blend))) + {d3c9} * cos(6.283185307179586 * 9 * (V(phase) - V(blend))) + {d3s9} * sin(6.283185307179586 * 9 * (V(phase) - V(blend))) + {d3c11} * cos(6.283185307179586 * 11 * (V(phase) - V(blend))) + {d3s11} * sin(6.283185307179586 * 11 * (V(phase) - V(blend)))
Bs1p s1p_raw VSS V = V(cm1) + 0.5 * V(diff1)
Bs1n s1n_raw VSS V = V(cm1) - 0.5 * V(diff1)
Bs2p s2p_raw VSS V = V(cm2) + 0.5 * V(diff2)
Bs2n s2n_raw VSS V = V(cm2) - 0.5 * V(diff2)
Bs3p s3p_raw VSS V = V(cm3) + 0.5 * V(diff3)
Bs3n s3n_raw VSS V = V(cm3) - 0.5 * V(diff3)
* Drive the stages through 100 ohm, so that the detector's gate load delays them by about a picosecond
Rs1p s1p_raw S1P 100
Rs1n s1n_raw S1N 100
Rs2p s2p_raw S2P 100
Rs2n s2n_raw S2N 100
Rs3p s3p_raw S3P 100
Rs3n s3n_raw S3N 100

* replica bias level of the corner, for the detector's tail
Bvbn vbn_raw VSS V = {vbn}
Rvbn vbn_raw VBN 1k

* Shape each phase from its stage's rising crossing and the buffer delay
Btap0 tap0_raw VSS V = V(VDD) * 0.5 * (1 + tanh(sin(6.283185307179586 * (V(phase) - V(blend) + 0.0625 - {buffer} * fin / 4)) / {edge}))
Btap1 tap1_raw VSS V = V(VDD) * 0.5 * (1 + tanh(sin(6.283185307179586 * (V(phase) - V(blend) - 0.0625 - {buffer} * fin / 4)) / {edge}))
Btap2 tap2_raw VSS V = V(VDD) * 0.5 * (1 + tanh(sin(6.283185307179586 * (V(phase) - V(blend) - 0.1875 - {buffer} * fin / 4)) / {edge}))
Btap3 tap3_raw VSS V = V(VDD) * 0.5 * (1 + tanh(sin(6.283185307179586 * (V(phase) - V(blend) - 0.3125 - {buffer} * fin / 4)) / {edge}))
Btap4 tap4_raw VSS V = V(VDD) * 0.5 * (1 + tanh(sin(6.283185307179586 * (V(phase) - V(blend) - 0.4375 - {buffer} * fin / 4)) / {edge}))
Btap5 tap5_raw VSS V = V(VDD) * 0.5 * (1 + tanh(sin(6.283185307179586 * (V(phase) - V(blend) - 0.5625 - {buffer} * fin / 4)) / {edge}))
Btap6 tap6_raw VSS V = V(VDD) * 0.5 * (1 + tanh(sin(6.283185307179586 * (V(phase) - V(blend) - 0.6875 - {buffer} * fin / 4)) / {edge}))
Btap7 tap7_raw VSS V = V(VDD) * 0.5 * (1 + tanh(sin(6.283185307179586 * (V(phase) - V(blend) - 0.8125 - {buffer} * fin / 4)) / {edge}))

* Drive each tap through 1 kohm and each PH from its tap
Rtap0 tap0_raw TAP0 1k
Rtap1 tap1_raw TAP1 1k
Rtap2 tap2_raw TAP2 1k
Rtap3 tap3_raw TAP3 1k
Rtap4 tap4_raw TAP4 1k
Rtap5 tap5_raw TAP5 1k
Rtap6 tap6_raw TAP6 1k
Rtap7 tap7_raw TAP7 1k
Bph0 PH0 VSS V = V(tap0_raw)
Bph1 PH1 VSS V = V(tap1_raw)
Bph2 PH2 VSS V = V(tap2_raw)
Bph3 PH3 VSS V = V(tap3_raw)
Bph4 PH4 VSS V = V(tap4_raw)
Bph5 PH5 VSS V = V(tap5_raw)
Bph6 PH6 VSS V = V(tap6_raw)
Bph7 PH7 VSS V = V(tap7_raw)
.ends ring_fitted
