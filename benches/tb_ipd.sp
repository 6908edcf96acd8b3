* tb_ipd block testbench
.option reltol=1e-4
.option num_threads=1
.option method=trap

* ring stages at 400 MHz, receiver 0.1% fast of 1.6 GHz, so its falling crossing walks through the blend's in 625 ns
.param fring=400e6 fin={1.6e9*1.001} slip={1.6e9*0.001}

* one cell with its own stage and receiver drives, loaded by the pump and logic pins
* The hold latch closes about 75 ring degrees after stage 1 and holds for 180, so the decisions it keeps span the
* blend crossings of codes 0 to 255. The enable rises at 158 ring degrees, near the middle of that hold.
.subckt detector q qb t0 t1 t2 t3 t4 t5 t6 t7 supply vbn
VS1P s1p_src 0 sin({vdd-0.45} 0.45 {fring} 0 0 0)
VS1N s1n_src 0 sin({vdd-0.45} 0.45 {fring} 0 0 180)
VS2P s2p_src 0 sin({vdd-0.45} 0.45 {fring} 0 0 -45)
VS2N s2n_src 0 sin({vdd-0.45} 0.45 {fring} 0 0 135)
VS3P s3p_src 0 sin({vdd-0.45} 0.45 {fring} 0 0 -90)
VS3N s3n_src 0 sin({vdd-0.45} 0.45 {fring} 0 0 90)
VRXP rxp_src 0 sin({vdd-0.35} 0.2 {fin} 0 0 0)
VRXN rxn_src 0 sin({vdd-0.35} 0.2 {fin} 0 0 180)
VEN en_src 0 pulse(0 {vdd} 1.1n 50p 50p 1.2n 2.5n)
R1P s1p_src s1p 5k
R1N s1n_src s1n 5k
R2P s2p_src s2p 5k
R2N s2n_src s2n 5k
R3P s3p_src s3p 5k
R3N s3n_src s3n 5k
RXP rxp_src rxp 8k
RXN rxn_src rxn 8k
REN en_src en 1k
XDUT s1p s1n s2p s2n s3p s3n rxp rxn vbn en supply t0 t1 t2 t3 t4 t5 t6 t7 q qb supply 0 ipd
CQ q 0 6f
CQB qb 0 6f
.ends detector

* supplies, the ring's tail bias at tt and trim levels
VHI hi 0 {vdd}
VBN vbn 0 0.87
VM sm 0 {vdd}
V0 s0 0 {vdd}
VT st 0 {vdd}

* mid code 128, code 0 and code 255
XM qm qbm 0 0 0 0 0 0 0 hi sm vbn detector
X0 q0 qb0 0 0 0 0 0 0 0 0 s0 vbn detector
XT qt qbt hi hi hi hi hi hi hi hi st vbn detector

.control
set num_threads=1
let slip = 1.6e6

echo "tb_ipd: running 700 ns, one slip of the receiver's phase"
tran 12.5p 700n 0 12.5p
meas tran vsup avg v(hi) from=1n to=2n
let half = vsup/2

echo "tb_ipd: finding where each SAMPLE first changes, and which way"
let fm = -1
let f0 = -1
let ft = -1
meas tran fm when v(qm)=half cross=1 td=20n
meas tran f0 when v(q0)=half cross=1 td=20n
meas tran ft when v(qt)=half cross=1 td=20n
if (fm > 0) & (f0 > 0) & (ft > 0)
  meas tran qm_after find v(qm) at={fm+1n}
  meas tran q0_after find v(q0) at={f0+1n}
  meas tran qt_after find v(qt) at={ft+1n}
  let flip_mid_deg = 360*slip*fm - 360*floor(slip*fm)
  let flip_0_deg = 360*slip*f0 - 360*floor(slip*f0)
  let flip_255_deg = 360*slip*ft - 360*floor(slip*ft)
  let rising_mid = qm_after > half
  let rising_0 = q0_after > half
  let rising_255 = qt_after > half
  echo "flip_mid_deg = $&flip_mid_deg"
  echo "flip_0_deg = $&flip_0_deg"
  echo "flip_255_deg = $&flip_255_deg"
  echo "rising_mid = $&rising_mid"
  echo "rising_0 = $&rising_0"
  echo "rising_255 = $&rising_255"
  if rising_0 = rising_255
    let range_deg = flip_0_deg - flip_255_deg
    let step_deg = range_deg/255
    echo "trim_range_deg = $&range_deg"
    echo "trim_step_avg_deg = $&step_deg"
  else
    echo "tb_ipd: SAMPLE first changes the other way at code 0 and code 255, so no range"
  end
else
  echo "tb_ipd: a SAMPLE never changed, so no flip"
end

echo "tb_ipd: measuring supply current"
meas tran iavg avg i(VM) from=20n to=600n
let power_mw = -1e3*iavg*vsup
echo "power_mw = $&power_mw"
.endc
.end
