Alnyx clkbuf block testbench

.option reltol=1e-4
.option num_threads=1
.options method=trap

.param fring=400e6 fslow=300e6 frep=1.6e9
.param swing=0.85 vmid={vdd-swing/2}
.param lowswing=0.5 vlowmid={vdd-lowswing/2}
.param vstep=0.02 tstep=60n
.csparam vsupply={vdd} vstep={vstep} fring={fring} fslow={fslow} frep={frep}

* Supplies, one per instance
Vdd1 vdd1 0 PWL(0 {vdd} {tstep} {vdd} {tstep+100p} {vdd+vstep})
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vdd4 vdd4 0 {vdd}

* Ring stage at 400 MHz, full swing
Vrp1 rp1 0 SIN({vmid} {swing/2} {fring} 0 0 0)
Vrn1 rn1 0 SIN({vmid} {swing/2} {fring} 0 0 180)
Rsp1 rp1 wp1 2k
Rsn1 rn1 wn1 2k
Cwp1 wp1 0 10f
Cwn1 wn1 0 10f
Vip1 wp1 inp1 0
Vin1 wn1 inn1 0
X1 inp1 inn1 out1 tap1 vdd1 0 clkbuf
Cout1 out1 0 150f
Ctap1 tap1 0 20f

* Ring stage at 300 MHz, full swing
Vrp2 rp2 0 SIN({vmid} {swing/2} {fslow} 0 0 0)
Vrn2 rn2 0 SIN({vmid} {swing/2} {fslow} 0 0 180)
Rsp2 rp2 inp2 2k
Rsn2 rn2 inn2 2k
Cwp2 inp2 0 10f
Cwn2 inn2 0 10f
X2 inp2 inn2 out2 tap2 vdd2 0 clkbuf
Cout2 out2 0 150f
Ctap2 tap2 0 20f

* Ring stage at 300 MHz, least swing
Vrp3 rp3 0 SIN({vlowmid} {lowswing/2} {fslow} 0 0 0)
Vrn3 rn3 0 SIN({vlowmid} {lowswing/2} {fslow} 0 0 180)
Rsp3 rp3 inp3 2k
Rsn3 rn3 inn3 2k
Cwp3 inp3 0 10f
Cwn3 inn3 0 10f
X3 inp3 inn3 out3 tap3 vdd3 0 clkbuf
Cout3 out3 0 150f
Ctap3 tap3 0 20f

* Receiver output at 1.6 GHz into the replica, OUT lightly loaded
Vcp4 cp4 0 SIN(1.3 0.15 {frep} 0 0 0)
Vcn4 cn4 0 SIN(1.3 0.15 {frep} 0 0 180)
Rcp4 cp4 inp4 1.5k
Rcn4 cn4 inn4 1.5k
Cwp4 inp4 0 10f
Cwn4 inn4 0 10f
X4 inp4 inn4 out4 tap4 vdd4 0 repbuf
Cout4 out4 0 20f
Ctap4 tap4 0 20f

.tran 4p 100n

.control
set num_threads=1
echo "tb_clkbuf: transient, 100 ns"
run
let half = vsupply/2
let halfstep = (vsupply+vstep)/2
let vd1 = v(inp1)-v(inn1)
let vd2 = v(inp2)-v(inn2)
let vd3 = v(inp3)-v(inn3)
let vd4 = v(inp4)-v(inn4)

* Preset every measured value, since a failed meas keeps the old one
foreach name tin1 tout1 ttap1 tfall1 tnext1 tin1s tout1s idd1 tlow1 thigh1 vlow1 vhigh1 qin1 tin2 tout2 tfall2 tnext2 tin3 tout3 tfall3 tnext3 taphigh4 taplow4 trep0 trep16 trepf tinrep ttaprep
  let $name = 1e31
end

* Measure delay and duty at 400 MHz
* The output edge is searched from 0.3 period before the input crossing, so an early edge reads as a negative delay
echo "tb_clkbuf: 400 MHz instance"
meas tran tin1 when vd1=0 rise=1 td=50n
let early1 = tin1-0.3/fring
meas tran tout1 when v(out1)=$&half rise=1 td=$&early1
meas tran ttap1 when v(tap1)=$&half rise=1 td=$&early1
meas tran tfall1 when v(out1)=$&half fall=1 td=$&tout1
meas tran tnext1 when v(out1)=$&half rise=1 td=$&tfall1
if tnext1 < 1e30 & ttap1 < 1e30
  let delay_out = (tout1-tin1)*1e12
  let delay_tap = (ttap1-tin1)*1e12
  let duty = 100*(tfall1-tout1)/(tnext1-tout1)
  echo "delay_out_ps = $&delay_out"
  echo "delay_tap_ps = $&delay_tap"
  echo "duty_pct = $&duty"
else
  echo "tb_clkbuf: 400 MHz output does not toggle"
end

* Measure the delay change after the supply step has settled
meas tran tin1s when vd1=0 rise=1 td=90n
let early1s = tin1s-0.3/fring
meas tran tout1s when v(out1)=$&halfstep rise=1 td=$&early1s
if tout1s < 1e30 & tnext1 < 1e30
  let supply_step = (tout1s-tin1s)*1e12 - delay_out
  echo "supply_step_ps = $&supply_step"
end

* Average the supply power over eight periods before the step
meas tran idd1 avg i(vdd1) from=40n to=60n
let power = -idd1*vsupply*1e3
echo "power_mw = $&power"

* Take the input capacitance from the charge of one rising half period
meas tran tlow1 min_at v(inp1) from=50n to=52.5n
let tend1 = tlow1+2.5n
meas tran thigh1 max_at v(inp1) from=$&tlow1 to=$&tend1
meas tran vlow1 min v(inp1) from=50n to=52.5n
meas tran vhigh1 max v(inp1) from=$&tlow1 to=$&tend1
meas tran qin1 integ i(vip1) from=$&tlow1 to=$&thigh1
if qin1 < 1e30 & vhigh1 < 1e30
  let cin = 1e15*qin1/(vhigh1-vlow1)
  echo "cin_ff = $&cin"
end

* Measure delay and duty at 300 MHz, full and least swing
echo "tb_clkbuf: 300 MHz instances"
meas tran tin2 when vd2=0 rise=1 td=50n
let early2 = tin2-0.3/fslow
meas tran tout2 when v(out2)=$&half rise=1 td=$&early2
meas tran tfall2 when v(out2)=$&half fall=1 td=$&tout2
meas tran tnext2 when v(out2)=$&half rise=1 td=$&tfall2
if tnext2 < 1e30
  let delay_out_300 = (tout2-tin2)*1e12
  let duty_300 = 100*(tfall2-tout2)/(tnext2-tout2)
  echo "delay_out_300m_ps = $&delay_out_300"
  echo "duty_300m_pct = $&duty_300"
else
  echo "tb_clkbuf: 300 MHz output does not toggle"
end
meas tran tin3 when vd3=0 rise=1 td=50n
let early3 = tin3-0.3/fslow
meas tran tout3 when v(out3)=$&half rise=1 td=$&early3
meas tran tfall3 when v(out3)=$&half fall=1 td=$&tout3
meas tran tnext3 when v(out3)=$&half rise=1 td=$&tfall3
if tnext3 < 1e30
  let delay_out_low = (tout3-tin3)*1e12
  let duty_low = 100*(tfall3-tout3)/(tnext3-tout3)
  echo "delay_out_low_swing_ps = $&delay_out_low"
  echo "duty_low_swing_pct = $&duty_low"
else
  echo "tb_clkbuf: least-swing output does not toggle"
end

* Check that the replica toggles rail to rail at 1.6 GHz
* Its TAP edge is searched from only 0.15 period before the input crossing, because its delay is over half a period
echo "tb_clkbuf: 1.6 GHz replica"
meas tran taphigh4 max v(tap4) from=80n to=100n
meas tran taplow4 min v(tap4) from=80n to=100n
let replica_swing = taphigh4-taplow4
echo "replica_swing_v = $&replica_swing"
meas tran trep0 when v(tap4)=$&half rise=1 td=80n
meas tran trep16 when v(tap4)=$&half rise=17 td=80n
meas tran trepf when v(tap4)=$&half fall=1 td=$&trep0
meas tran tinrep when vd4=0 rise=1 td=$&trep0
let earlyrep = tinrep-0.15/frep
meas tran ttaprep when v(tap4)=$&half rise=1 td=$&earlyrep
if trep16 < 1e30 & ttaprep < 1e30
  let replica_period = (trep16-trep0)*1e12/16
  let replica_duty = 100*(trepf-trep0)*frep
  let replica_delay = (ttaprep-tinrep)*1e12
  echo "replica_period_ps = $&replica_period"
  echo "replica_duty_pct = $&replica_duty"
  echo "replica_delay_tap_ps = $&replica_delay"
  if ttap1 < 1e30
    let replica_offset = replica_delay - delay_tap
    echo "replica_minus_tap_ps = $&replica_offset"
  end
else
  echo "tb_clkbuf: replica TAP does not toggle"
end
.endc

.end
