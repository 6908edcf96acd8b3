* Reduced-deck parsing case
.subckt alnyx CKP CKN IBIAS INJ_EN TRIM0 TRIM1
+ PH0 SAMPLE VDD VSS
Xrx CKP CKN IBIAS rxp rxn vcm nbias VDD VSS cml_rx
Xph0 rxp rxn PH0 tap0 VDD VSS clkbuf
Xtrack tap0 tap0 rxp TRIM0 TRIM1 SAMPLE sampleb VDD VSS bbpd
Xdiv tap0 DIV win VDD VSS div8
Xcp sampleb SAMPLE win HOLD nbias vctrl VDD VSS charge_pump
Cw_win win VSS 7.5f $ divider to pump
Cw_rxp rxp VSS 15f $ receiver to sampler
Cw_vctrl vctrl VSS 15f $ pump to ring
.ends alnyx
.subckt bbpd CKA CKB DIN TRIM0 TRIM1 Q QB VDD VSS
.ends bbpd
