* tb_bbpd block testbench
.option reltol=1e-4
.option num_threads=1
.option method=trap

* ring clock at 400 MHz, DIN ramps by step per ring period
.param tper=2.5n tcka=1n tckb=1.3125n tedge=50p
.param step=2.5p
.param dfast={625p-step/4} dslow={625p+step/4}
.param tmid={tcka+tedge/2+(tckb-tcka)/2}

* one cell with its own sources and loads
.subckt sampler q qb t0 t1 t2 t3 t4 t5 t6 t7 supply tdin=1.2n dper=625p
VA sa 0 pulse(0 {vdd} {tcka} {tedge} {tedge} 1.2n {tper})
VB sb 0 pulse(0 {vdd} {tckb} {tedge} {tedge} 1.2n {tper})
VD sd 0 pulse(0 {vdd} {tdin} {tedge} {tedge} {dper/2-tedge} {dper})
RA sa cka 1k
RB sb ckb 1k
RD sd din 1k
XDUT cka ckb din t0 t1 t2 t3 t4 t5 t6 t7 q qb supply 0 bbpd
CQ q 0 15f
CQB qb 0 15f
.ends sampler

* supplies and trim levels
VHI hi 0 {vdd}
VF sf 0 {vdd}
VR sr 0 {vdd}
V0 s0 0 {vdd}
VC sc 0 {vdd}

* ramps, each starting at the given DIN delay after the blend midpoint, at mid code 128 and at code 96
XF qf qbf 0 0 0 0 0 0 0 hi sf sampler tdin={tmid-tedge/2+20p} dper={dfast}
XR qr qbr 0 0 0 0 0 0 0 hi sr sampler tdin={tmid-tedge/2-20p} dper={dslow}
X0 q0 qb0 0 0 0 0 0 hi hi 0 s0 sampler tdin={tmid-tedge/2+20p} dper={dfast}

* clock-present use with CKA tied to CKB
VCK sck 0 pulse(0 {vdd} {tcka} {tedge} {tedge} 1.2n {tper})
VCD scd 0 pulse(0 {vdd} {tcka+20p} {tedge} {tedge} {dfast/2-tedge} {dfast})
RCK sck ckc 1k
RCD scd dinc 1k
XC ckc ckc dinc 0 0 0 0 0 0 0 hi qc qbc sc 0 bbpd
CQC qc 0 15f
CQBC qbc 0 15f

* start the reverse ramp from Q low to time a clean rising edge
.ic v(qr)=0 v(qbr)={vdd}

.control
set num_threads=1
let tper = 2.5e-9
let step = 2.5e-12

echo "tb_bbpd: running the ramp transient"
tran 1p 44n 0 20p
meas tran vsup avg v(hi) from=1n to=2n
let half = vsup/2

echo "tb_bbpd: measuring pin edges of the first ring period"
meas tran ta when v(xf.cka)=half rise=1
meas tran tb when v(xf.ckb)=half rise=1
meas tran tdf when v(xf.din)=half rise=1
meas tran tdr when v(xr.din)=half rise=1
meas tran td0 when v(x0.din)=half rise=1
meas tran tc when v(ckc)=half rise=1
meas tran tdc when v(dinc)=half rise=1
let tmid = (ta+tb)/2

echo "tb_bbpd: finding the ring period where each Q changes"
let ff = -1
let fr = -1
let f0 = -1
let fc = -1
let qfirst = -1
meas tran ff when v(qf)=half rise=1 td=5n
meas tran fr when v(qr)=half fall=1 td=5n
meas tran f0 when v(q0)=half rise=1 td=5n
meas tran fc when v(qc)=half rise=1 td=5n
meas tran qfirst when v(qr)=half rise=1

if (ff > 0) & (fr > 0)
  let mf = floor((ff-tb)/tper)
  let mr = floor((fr-tb)/tper)
  let off_f = tdf - tmid - mf*step + step/2
  let off_r = tdr - tmid + mr*step - step/2
  let offset_ps = 1e12*(off_f+off_r)/2
  let offset_deg = offset_ps/1.736
  let hysteresis_ps = 1e12*(off_r-off_f)
  let clk_to_q_meta_ps = 1e12*(ff-tb-mf*tper)
  echo "offset_ps = $&offset_ps"
  echo "offset_deg = $&offset_deg"
  echo "hysteresis_ps = $&hysteresis_ps"
  echo "clk_to_q_meta_ps = $&clk_to_q_meta_ps"
else
  echo "tb_bbpd: no flip found on the forward or reverse ramp"
end

if (ff > 0) & (f0 > 0)
  let m0 = floor((f0-tb)/tper)
  let off_0 = 1e12*(td0 - tmid - m0*step + step/2)
  let trim_step_ps = (1e12*off_f - off_0)/32
  echo "offset_code96_ps = $&off_0"
  echo "trim_step_ps = $&trim_step_ps"
else
  echo "tb_bbpd: no flip found at code 96"
end

if fc > 0
  let mc = floor((fc-tc)/tper)
  let offset_tied_ps = 1e12*(tdc - tc - mc*step + step/2)
  echo "offset_tied_ps = $&offset_tied_ps"
else
  echo "tb_bbpd: no flip found with CKA tied to CKB"
end

if (qfirst > 0) & (qfirst < tb+tper)
  let clk_to_q_ps = 1e12*(qfirst-tb)
  echo "clk_to_q_ps = $&clk_to_q_ps"
else
  echo "tb_bbpd: no clean first decision on the reverse ramp"
end

echo "tb_bbpd: measuring supply current and pin charge"
meas tran iavg avg i(VF) from=10n to=40n
let power_mw = -1e3*iavg*vsup
echo "power_mw = $&power_mw"
meas tran qa integ i(v.xf.va) from=25.95n to=26.3n
meas tran qb integ i(v.xf.vb) from=26.26n to=26.6n
meas tran qd integ i(v.xf.vd) from=26.1n to=26.4n
let cin_cka_ff = -1e15*qa/vsup
let cin_ckb_ff = -1e15*qb/vsup
let cin_din_ff = -1e15*qd/vsup
echo "cin_cka_ff = $&cin_cka_ff"
echo "cin_ckb_ff = $&cin_ckb_ff"
echo "cin_din_ff = $&cin_din_ff"
.endc
.end
