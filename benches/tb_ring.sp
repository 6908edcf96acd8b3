* tb_ring: Alnyx ring block testbench
.option reltol=1e-4
.option method=trap

* Supply and NBIAS reference, as the receiver makes it
VDD vdd 0 {vdd}
IBIAS vdd nbias 20u
XNB nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Receiver output model: 1.6 GHz sine and VCM, each through 1.5 kohm
VCMSRC vcms vdd -0.5
RCM vcms vcm 1.5k
VINSRC vins vdd sin(-0.5 0 1.6e9)
RINJ vins inj 1.5k

* Controls
VCTRL vctrl 0 0.8
VEN en 0 0
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0

XRING inj vcm en b0 b1 b2 vctrl nbias s1p s1n s2p s2n s3p s3n s4p s4n vbn vdd 0 ring

* Two clkbuf inputs on every ring node
CL1P s1p 0 20f
CL1N s1n 0 20f
CL2P s2p 0 20f
CL2N s2n 0 20f
CL3P s3p 0 20f
CL3N s3n 0 20f
CL4P s4p 0 20f
CL4N s4n 0 20f

* Offset one ring node in the operating point so the transient starts at once.
* A perfectly balanced ring would otherwise wait for numerical noise.
.ic v(s1p)=1.3

.control
set num_threads=1

* Operating point
op
let vbn = v(vbn)
let vrep = 1000*(v(xring.rep)-v(vctrl))
echo "vbn_v = $&vbn"
echo "replica_error_mv = $&vrep"
let vdd_v = v(vdd)
set vddval = "$&vdd_v"

* Free-running frequency at VCTRL 0.8 V, band 0 and band 7
echo "tb_ring: band 0 and band 7 at VCTRL 0.8 V"
tran 5p 60n
let d = v(s1p)-v(s1n)
let tp0 = 0
meas tran tp0 trig d val=0 td=20n rise=1 targ d val=0 td=20n rise=13
if tp0 > 0
  let f0 = 12/tp0/1e6
  echo "f_band0_mhz = $&f0"
end
alter vb0 dc=$vddval
alter vb1 dc=$vddval
alter vb2 dc=$vddval
tran 5p 60n
let d = v(s1p)-v(s1n)
let tp7 = 0
meas tran tp7 trig d val=0 td=20n rise=1 targ d val=0 td=20n rise=7
if tp7 > 0
  let f7 = 6/tp7/1e6
  echo "f_band7_mhz = $&f7"
end

* Preset band 2: two points, then VCTRL for 400 MHz
echo "tb_ring: preset band 2, search VCTRL for 400 MHz"
alter vb0 dc=0
alter vb1 dc=$vddval
alter vb2 dc=0
alter vctrl dc=0.78
tran 5p 60n
let d = v(s1p)-v(s1n)
let tpa = 0
meas tran tpa trig d val=0 td=20n rise=1 targ d val=0 td=20n rise=11
set tpaval = "$&tpa"
alter vctrl dc=0.86
tran 5p 60n
let d = v(s1p)-v(s1n)
let tpb = 0
meas tran tpb trig d val=0 td=20n rise=1 targ d val=0 td=20n rise=11
set tpbval = "$&tpb"
let tpa = $tpaval
let vx = 0.82
if tpa > 0
  if tpb > 0
    let fa = 10/tpa
    let fb = 10/tpb
    let kvco = (fa-fb)/0.08/1e6
    let vx = 0.78 + 0.08*(fa-4e8)/(fa-fb)
    echo "kvco_mhz_per_v = $&kvco"
  end
end
set vxval = "$&vx"
alter vctrl dc=$vxval

* Refine VCTRL once, then power at 400 MHz
tran 5p 60n
let d = v(s1p)-v(s1n)
let tpx = 0
meas tran tpx trig d val=0 td=20n rise=1 targ d val=0 td=20n rise=11
let tpb = $tpbval
if tpx > 0 and tpb > 0
  let fx = 10/tpx
  let fb = 10/tpb
  let vx = $vxval + (0.86-$vxval)*(fx-4e8)/(fx-fb)
  set vxval = "$&vx"
  alter vctrl dc=$vxval
end
tran 5p 60n
let d = v(s1p)-v(s1n)
let tpx = 0
meas tran tpx trig d val=0 td=20n rise=1 targ d val=0 td=20n rise=11
meas tran ivdd avg i(vdd) from=20n to=60n
if tpx > 0
  let fx = 10/tpx/1e6
  let pw = -1000*ivdd*$vddval
  echo "vctrl_400mhz_v = $vxval"
  echo "f_preset_mhz = $&fx"
  echo "power_mw = $&pw"
end
echo "tb_ring: injection on at 1.6 GHz, 120 mV amplitude"
alter ven dc=$vddval
alter @vinsrc[sin] = [ -0.5 0.12 1.6e9 ]
tran 5p 250n
let d = v(s1p)-v(s1n)
let tpl = 0
meas tran tpl trig d val=0 td=150n rise=1 targ d val=0 td=150n rise=31
if tpl > 0
  let fl = 30/tpl
  let lockerr = abs(4*fl/1.6e9-1)*1e6
  let locked = lockerr lt 100
  echo "lock_error_ppm = $&lockerr"
  echo "locked_1g6 = $&locked"
end
.endc
.end
