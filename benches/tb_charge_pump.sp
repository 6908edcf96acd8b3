* tb_charge_pump: packets, drift and current codes of the Alnyx charge pump

* Lower the charge tolerance, because a code-1 packet (0.2 fC) is far below the default of 10 fC
* and the step control would otherwise lose part of every packet.
.option reltol=1e-4
.options method=trap chgtol=1e-19
.option num_threads=1

* supplies and bias
Vdd vdd 0 {vdd}
Vddf vddf 0 {vdd}
Ibias vdd nbias 20u
XNB nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* window from the divider, one 2.5 ns pulse every 20 ns, 41 pulses
Vwin win_s 0 PULSE(0 {vdd} 10n 50p 50p 2.45n 20n 41)
Rwin win_s win 1k

* sampler decision, UP until 260 ns and DN after
Vup up_s 0 PWL(0 {vdd} 260n {vdd} 260.05n 0)
Rup up_s up 1k
Vdn dn_s 0 PWL(0 0 260n 0 260.05n {vdd})
Rdn dn_s dn 1k

* hold until 100 ns, pump to 420 ns, hold to 820 ns, then released with no window
Vhold hold_s 0 PWL(0 {vdd} 100n {vdd} 100.05n 0 420n 0 420.05n {vdd} 820n {vdd} 820.05n 0)
Rhold hold_s hold 1k

* static register levels
Vhigh high_s 0 {vdd}
Rhigh high_s high 1k
Rlow low 0 1k

* floating pump at code 1, VCTRL loaded by the ring
XF up dn win hold low low low high low nbias vctrl vddf 0 charge_pump
Cring vctrl 0 200f
.ic v(vctrl)=1.0

* pumps at code 1 with VCTRL forced through an ammeter
Vf0p7 f0p7 0 0.7
Vf1p0 f1p0 0 1.0
Vf1p3 f1p3 0 1.3
XP0p7 up dn win hold low low low high low nbias p0p7 vdd 0 charge_pump
Vam0p7 p0p7 f0p7 0
XP1p0 up dn win hold low low low high low nbias p1p0 vdd 0 charge_pump
Vam1p0 p1p0 f1p0 0
XP1p3 up dn win hold low low low high low nbias p1p3 vdd 0 charge_pump
Vam1p3 p1p3 f1p3 0

* pump at code 1 forced against the sampler, FDIR low until 260 ns and high after, VCTRL forced to 1.0 V
Vfdir fdir_s 0 PWL(0 0 260n 0 260.05n {vdd})
Rfdir fdir_s fdir 1k
XPF up dn win hold high fdir low high low nbias pf vdd 0 charge_pump
Vamf pf f1p0 0

* pump preset from VDD until 300 ns, then released with HOLD set
Vpre pre_s 0 PWL(0 {vdd} 300n {vdd} 300.05n 0)
Rpre pre_s pre 1k
XPP low low low high low low pre high low nbias pp vdd 0 charge_pump
Cpp pp 0 200f
.ic v(pp)={vdd}

* window held open at VCTRL 1.0 V while the current code steps 0, 1, 2, 3 every 450 ns
Vc0 c0_s 0 PWL(0 0 450n 0 450.05n {vdd} 900n {vdd} 900.05n 0 1350n 0 1350.05n {vdd})
Rc0 c0_s c0 1k
Vc1 c1_s 0 PWL(0 0 900n 0 900.05n {vdd})
Rc1 c1_s c1 1k
XDU high low high low low low low c0 c1 nbias du vdd 0 charge_pump
Vamu du f1p0 0
XDD low high high low low low low c0 c1 nbias dd vdd 0 charge_pump
Vamd dd f1p0 0

.tran 0.1n 1820n

.control
set num_threads=1
echo "tb_charge_pump: transient, 1.82 us"
run
let failures = 0
let cf = 5e-12

* floating VCTRL per packet at 1.0 V
echo "tb_charge_pump: floating VCTRL"
let va = 1e30
let vb = 1e30
let vc = 1e30
let vh1 = 1e30
let vh2 = 1e30
let vn1 = 1e30
let vn2 = 1e30
meas tran va find v(vctrl) at=105n
meas tran vb find v(vctrl) at=265n
meas tran vc find v(vctrl) at=425n
meas tran vh1 find v(vctrl) at=440n
meas tran vh2 find v(vctrl) at=800n
meas tran vn1 find v(vctrl) at=900n
meas tran vn2 find v(vctrl) at=1800n
if va > 1e29 | vb > 1e29 | vc > 1e29 | vh1 > 1e29 | vh2 > 1e29 | vn1 > 1e29 | vn2 > 1e29
  let failures = failures + 1
  echo "tb_charge_pump: a VCTRL measure failed"
else
  let step_up = (vb - va) / 8 * 1e6
  let step_dn = (vc - vb) / 8 * 1e6
  let mismatch = (step_up + step_dn) / ((step_up - step_dn) / 2) * 100
  let hold_drift = (vh2 - vh1) / 0.36 * 1e6
  let nowin_drift = (vn2 - vn1) / 0.9 * 1e6
  let hold_share = abs(hold_drift) * 0.02 / step_up * 100
  let nowin_share = abs(nowin_drift) * 0.02 / step_up * 100
  echo "step_up_uv = $&step_up"
  echo "step_dn_uv = $&step_dn"
  echo "mismatch_pct = $&mismatch"
  echo "hold_drift_uv_per_us = $&hold_drift"
  echo "nowin_drift_uv_per_us = $&nowin_drift"
  echo "hold_drift_pct_of_packet = $&hold_share"
  echo "nowin_drift_pct_of_packet = $&nowin_share"
end

* charge per packet at forced VCTRL, in uV on 5 pF
echo "tb_charge_pump: forced VCTRL"
let worst = 0
foreach point 0p7 1p0 1p3
  let qu = 1e30
  let qd = 1e30
  meas tran qu integ i(vam$point) from=100n to=260n
  meas tran qd integ i(vam$point) from=260n to=420n
  if qu > 1e29 | qd > 1e29
    let failures = failures + 1
    echo "tb_charge_pump: a packet measure failed at $point"
  else
    let up_uv = qu / 8 / cf * 1e6
    let dn_uv = qd / 8 / cf * 1e6
    let mis = (up_uv + dn_uv) / ((up_uv - dn_uv) / 2) * 100
    if abs(mis) > abs(worst)
      let worst = mis
    end
    echo "packet_up_uv_$point = $&up_uv"
    echo "packet_dn_uv_$point = $&dn_uv"
    echo "mismatch_pct_$point = $&mis"
  end
end
echo "mismatch_worst_pct = $&worst"

* forced packets, which must follow FDIR and not the sampler
echo "tb_charge_pump: forced packets"
let qfd = 1e30
let qfu = 1e30
meas tran qfd integ i(vamf) from=100n to=260n
meas tran qfu integ i(vamf) from=260n to=420n
if qfd > 1e29 | qfu > 1e29 | qu > 1e29
  let failures = failures + 1
  echo "tb_charge_pump: a forced packet measure failed"
else
  let forced_up_uv = qfu / 8 / cf * 1e6
  let forced_dn_uv = qfd / 8 / cf * 1e6
  let fdir_sign = -1
  if forced_up_uv * qu > 0 & forced_dn_uv * qu < 0
    let fdir_sign = 1
  end
  echo "forced_up_uv = $&forced_up_uv"
  echo "forced_dn_uv = $&forced_dn_uv"
  echo "fdir_sign = $&fdir_sign"
end

* leakage into VCTRL held at 1.0 V
let il = 1e30
meas tran il avg i(vam1p0) from=440n to=800n
if il > 1e29
  let failures = failures + 1
  echo "tb_charge_pump: the leakage measure failed"
else
  let il_pa = il * 1e12
  echo "hold_leak_pa = $&il_pa"
end

* preset level, its settling from VDD and the step at release
echo "tb_charge_pump: preset"
let vp = 1e30
let vr = 1e30
let ts = 1e30
meas tran vp find v(pp) at=295n
meas tran vr find v(pp) at=320n
if vp > 1e29 | vr > 1e29
  let failures = failures + 1
  echo "tb_charge_pump: a preset measure failed"
else
  let near = vp + 0.01
  meas tran ts when v(pp)=$&near fall=1
  if ts > 1e29
    let failures = failures + 1
    echo "tb_charge_pump: the preset settling measure failed"
  else
    let settle_ns = ts * 1e9
    let release_mv = (vr - vp) * 1e3
    echo "preset_v = $&vp"
    echo "preset_settle_10mv_ns = $&settle_ns"
    echo "preset_release_step_mv = $&release_mv"
  end
end

* current of each code with the window open
echo "tb_charge_pump: current codes"
foreach code 0 1 2 3
  let t2 = ($code + 1) * 450e-9
  let t1 = t2 - 100e-9
  let iu = 1e30
  let id = 1e30
  meas tran iu avg i(vamu) from=$&t1 to=$&t2
  meas tran id avg i(vamd) from=$&t1 to=$&t2
  if iu > 1e29 | id > 1e29
    let failures = failures + 1
    echo "tb_charge_pump: a current measure failed at code $code"
  else
    let iu_na = iu * 1e9
    let id_na = -id * 1e9
    echo "icp_up_na_code$code = $&iu_na"
    echo "icp_dn_na_code$code = $&id_na"
  end
end

* power of the floating pump while pumping
let isup = 1e30
let vsup = 1e30
meas tran isup avg i(vddf) from=100n to=420n
meas tran vsup avg v(vddf) from=100n to=420n
if isup > 1e29 | vsup > 1e29
  let failures = failures + 1
  echo "tb_charge_pump: the power measure failed"
else
  let power = -isup * vsup * 1e3
  echo "power_mw = $&power"
end

echo "measure_failures = $&failures"
.endc

.end
