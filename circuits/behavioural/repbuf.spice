* Behavioural receiver replica buffer
.subckt repbuf INP INN OUT TAP VDD VSS
Bo out_raw VSS V = V(VDD) * 0.5 * (1 + tanh((V(INP) - V(INN)) / 0.03))
Ro out_raw OUT 300
Bt tap_raw VSS V = V(VDD) * 0.5 * (1 + tanh((V(INP) - V(INN)) / 0.03))
Rt tap_raw TAP 1k
Ct TAP VSS 20f
.ends repbuf
