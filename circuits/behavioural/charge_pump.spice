* Behavioural charge pump
.subckt charge_pump UP DN WIN HOLD ICP0 ICP1 NBIAS VCTRL VDD VSS
.param unit = 40n
Bicp icp VSS V = unit * (1 + (V(ICP0) > 0.9) + 2 * (V(ICP1) > 0.9))
* UP sources into VCTRL, DN sinks from it, only inside the window
Bpump VSS VCTRL I = (V(WIN) > 0.9) * (V(HOLD) < 0.9) * V(icp) * ((V(UP) > 0.9) - (V(DN) > 0.9))
Cfilter VCTRL VDD 5p
.ends charge_pump
