* Top level whose pump is driven by no sampler
.subckt top CKP CKN IBIAS HOLD VDD VSS
Xrx CKP CKN IBIAS rxp rxn vcm nbias VDD VSS cml_rx
Xtrack tap7 tap1 tap0 VSS VSS SAMPLE sampleb VDD VSS bbpd
Xcp up dn win HOLD VSS VSS VDD VSS nbias vctrl VDD VSS charge_pump
.ends top
