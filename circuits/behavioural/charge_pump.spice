* Behavioural charge pump
.subckt charge_pump UP DN WIN HOLD FORCE FDIR ICP0 ICP1 NBIAS VCTRL VDD VSS
.param unit = 40n
Bicp icp VSS V = unit * (1 + (V(ICP0) > 0.9) + 2 * (V(ICP1) > 0.9))
* UP sources into VCTRL, DN sinks from it, only inside the window
* FORCE steers by FDIR in place of the sampler
Bup up VSS V = (V(FORCE) > 0.9) ? (V(FDIR) > 0.9) : (V(UP) > 0.9)
Bdn dn VSS V = (V(FORCE) > 0.9) ? (V(FDIR) < 0.9) : (V(DN) > 0.9)
Bpump VSS VCTRL I = (V(WIN) > 0.9) * (V(HOLD) < 0.9) * V(icp) * (V(up) - V(dn))
Cfilter VCTRL VDD 5p
.ends charge_pump
