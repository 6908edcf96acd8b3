* Top level with a presence sampler and the detector, for the substitute tests
.subckt top CKP CKN IBIAS HOLD TRIM0 TRIM1 UP_OUT VDD VSS
Xrx CKP CKN IBIAS rxp rxn vcm nbias VDD VSS cml_rx
Xpres tap4 tap4 repout VSS VSS VDD PRESENT presb VDD VSS bbpd
Xtrack s1p s1n s2p s2n rxp rxn vbn tap1 VDD TRIM0 TRIM1
+ SAMPLE sampleb VDD VSS ipd
Xdiv tap2 DIV win VDD VSS div8
Xcp sampleb SAMPLE win HOLD VSS VSS VDD VSS nbias vctrl VDD VSS charge_pump
Cw_rxp rxp VSS 15f $ route
Cw_vctrl vctrl VSS 15f $ route
Cw_tap0 tap0 VSS 9f $ not kept
Cw_up SAMPLE VSS 7.5f $ route
Cw_s1 s1p VSS 3f $ route
.ends top
