* pump with a continued port list

.subckt charge_pump UP DN WIN HOLD FORCE
+ FDIR PRESET ICP0 ICP1 NBIAS VCTRL VDD VSS size=2
R1 UP DN 1k
.ends charge_pump
