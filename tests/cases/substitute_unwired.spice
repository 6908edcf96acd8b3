* Top level whose pump is driven by no detector
.subckt top CKP CKN IBIAS HOLD VDD VSS
Xrx CKP CKN IBIAS rxp rxn vcm nbias VDD VSS cml_rx
Xtrack s1p s1n s2p s2n rxp rxn vbn tap1 VDD VSS VSS SAMPLE sampleb VDD VSS ipd
Xcp up dn win HOLD VSS VSS VDD VSS nbias vctrl VDD VSS charge_pump
.ends top
