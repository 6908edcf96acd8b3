* Behavioural CML receiver
.subckt cml_rx INP INN IBIAS OUTP OUTN VCM NBIAS VDD VSS
Rterm INP INN 100
Rbias IBIAS VSS 30k
Bnbias NBIAS VSS V = 0.6
Bvcm VCM VSS V = 1.3
* limiting amplifier with a 5 GHz output pole
Bp outp_raw VSS V = 1.3 + 0.15 * tanh(V(INP, INN) / 0.06)
Bn outn_raw VSS V = 1.3 - 0.15 * tanh(V(INP, INN) / 0.06)
Rp outp_raw OUTP 1k
Rn outn_raw OUTN 1k
Cp OUTP VSS 30f
Cn OUTN VSS 30f
.ends cml_rx
