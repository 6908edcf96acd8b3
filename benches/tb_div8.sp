TSPC divide-by-eight testbench

.option reltol=1e-4
.option num_threads=1
.option method=trap

.param fclk=400e6
.param tclk={1/fclk}

* clock sources
* The main instance has its own source so that its input charge can be measured.
Vclk0 clkdrv0 0 PULSE(0 {vdd} {0.25*tclk} 50p 50p {0.5*tclk-50p} {tclk})
Vclk clkdrv 0 PULSE(0 {vdd} {0.25*tclk} 50p 50p {0.5*tclk-50p} {tclk})

* supplies
Vdd0 vdd0 0 {vdd}
Vdda vdda 0 {vdd}
Vramp vddr 0 PWL(0 0 3n {vdd})

* main instance
Rclk0 clkdrv0 clk0 1k
X0 clk0 div0 win0 vdd0 0 div8
Cwin0 win0 0 20f
Cdiv0 div0 0 20f

* start-up instances
Rclk1 clkdrv clk1 1k
X1 clk1 div1 win1 vdda 0 div8
Cwin1 win1 0 20f
Cdiv1 div1 0 20f

Rclk2 clkdrv clk2 1k
X2 clk2 div2 win2 vdda 0 div8
Cwin2 win2 0 20f
Cdiv2 div2 0 20f

Rclk3 clkdrv clk3 1k
X3 clk3 div3 win3 vdda 0 div8
Cwin3 win3 0 20f
Cdiv3 div3 0 20f

Rclk4 clkdrv clk4 1k
X4 clk4 div4 win4 vdda 0 div8
Cwin4 win4 0 20f
Cdiv4 div4 0 20f

* supply ramp instance
Rclk5 clkdrv clk5 1k
X5 clk5 div5 win5 vddr 0 div8
Cwin5 win5 0 20f
Cdiv5 div5 0 20f

* power-up states
* count 7, every latch consistent
.ic v(x1.q1)={vdd} v(x1.q2)={vdd} v(x1.q3)={vdd}
.ic v(x1.lat1)=0 v(x1.lat2)=0 v(x1.lat3)=0
.ic v(x1.dyn1)={vdd} v(x1.dyn2)={vdd} v(x1.dyn3)={vdd}

* count 2, latches in conflict with the outputs
.ic v(x2.q1)=0 v(x2.q2)={vdd} v(x2.q3)=0
.ic v(x2.lat1)=0 v(x2.lat2)={vdd} v(x2.lat3)=0
.ic v(x2.dyn1)=0 v(x2.dyn2)=0 v(x2.dyn3)=0

* count 5, alternating pattern with every dynamic node discharged
.ic v(x3.q1)={vdd} v(x3.q2)=0 v(x3.q3)={vdd}
.ic v(x3.lat1)={vdd} v(x3.lat2)={vdd} v(x3.lat3)={vdd}
.ic v(x3.dyn1)=0 v(x3.dyn2)=0 v(x3.dyn3)=0

* every node at mid-rail
.ic v(x4.q1)={vdd/2} v(x4.q2)={vdd/2} v(x4.q3)={vdd/2}
.ic v(x4.lat1)={vdd/2} v(x4.lat2)={vdd/2} v(x4.lat3)={vdd/2}
.ic v(x4.dyn1)={vdd/2} v(x4.dyn2)={vdd/2} v(x4.dyn3)={vdd/2}
.ic v(div4)={vdd/2} v(win4)={vdd/2}

.control
set num_threads=1
let start_failures = 0

foreach freq 400e6 300e6 450e6
  alterparam fclk=$freq
  reset
  echo "tb_div8: transient at $freq Hz"
  let period = 1/$freq
  let tstop = 52*period
  let tmax = period/200
  tran 10p $&tstop 0 $&tmax

  * set thresholds and clock period
  let vsup = v(vdd0)[0]
  let vth = vsup/2
  meas tran tc1 when v(clk0)=$&vth rise=1
  meas tran tc21 when v(clk0)=$&vth rise=21
  let tclk = (tc21 - tc1)/20
  let tstart = tc1 + 16*tclk

  * measure every instance at 400 MHz, the main one otherwise
  if $freq = 400e6
    let last = 5
  else
    let last = 0
  end
  let k = 0
  while k <= last
    meas tran td1 when v(div$&k)=$&vth rise=1 td=$&tstart
    meas tran td2 when v(div$&k)=$&vth rise=2 td=$&tstart
    meas tran td3 when v(div$&k)=$&vth rise=3 td=$&tstart
    meas tran tdf when v(div$&k)=$&vth fall=1 td=$&td1

    * count WIN pulses in two DIV periods
    meas tran tw1 when v(win$&k)=$&vth rise=1 td=$&td1
    meas tran twf when v(win$&k)=$&vth fall=1 td=$&tw1
    meas tran tw2 when v(win$&k)=$&vth rise=1 td=$&twf
    meas tran twf2 when v(win$&k)=$&vth fall=1 td=$&tw2
    meas tran tw3 when v(win$&k)=$&vth rise=1 td=$&twf2
    let count_a = (tw1 lt td2) + (tw2 lt td2) + (tw3 lt td2)
    let count_b = (tw1 lt td3) + (tw2 lt td3) + (tw3 lt td3) - count_a

    * reduce to figures
    let ratio_a = (td2 - td1)/tclk
    let ratio_b = (td3 - td2)/tclk
    let ratio = ratio_a
    if abs(ratio_b - 8) > abs(ratio_a - 8)
      let ratio = ratio_b
    end
    let per_div = count_a
    if count_a = 1
      let per_div = count_b
    end
    let width = (twf - tw1)/tclk
    let duty = (tdf - td1)/(td2 - td1)
    if (abs(ratio - 8) > 0.01) or (per_div ne 1) or (abs(width - 1) > 0.1)
      let start_failures = start_failures + 1
    end

    * print the main instance in full
    if k = 0
      if $freq = 400e6
        echo "ratio = $&ratio"
        echo "win_width_periods = $&width"
        echo "win_per_div = $&per_div"
        echo "div_duty = $&duty"
        let rise_delay = (tw1 - tc1 - tclk*floor((tw1 - tc1)/tclk))*1e12
        let fall_delay = (twf - tc1 - tclk*floor((twf - tc1)/tclk))*1e12
        echo "win_rise_delay_ps = $&rise_delay"
        echo "win_fall_delay_ps = $&fall_delay"
        let div_delay = (td1 - tc1 - tclk*floor((td1 - tc1)/tclk))*1e12
        echo "div_rise_delay_ps = $&div_delay"
        let vlow = 0.1*vsup
        let vhigh = 0.9*vsup
        meas tran tr1 when v(win0)=$&vlow rise=1 td=$&td1
        meas tran tr2 when v(win0)=$&vhigh rise=1 td=$&td1
        meas tran tf1 when v(win0)=$&vhigh fall=1 td=$&td1
        meas tran tf2 when v(win0)=$&vlow fall=1 td=$&td1
        let rise_time = (tr2 - tr1)*1e12
        let fall_time = (tf2 - tf1)*1e12
        echo "win_rise_time_ps = $&rise_time"
        echo "win_fall_time_ps = $&fall_time"
      else
        let fmhz = $freq/1e6
        echo "ratio_$&fmhz = $&ratio"
        echo "win_width_periods_$&fmhz = $&width"
        echo "win_per_div_$&fmhz = $&per_div"
      end
    else
      echo "ratio_start$&k = $&ratio"
      echo "win_per_div_start$&k = $&per_div"
    end
    let k = k + 1
  end

  * power and clock load of the main instance
  if $freq = 400e6
    let tend = tstart + 16*tclk
    meas tran idd avg i(vdd0) from=$&tstart to=$&tend
    let power_mw = -idd*vsup*1e3
    echo "power_mw = $&power_mw"
    let tq1 = tstart - 0.2*tclk
    let tq2 = tq1 + 0.5*tclk
    meas tran qin integ i(vclk0) from=$&tq1 to=$&tq2
    let cin_ff = abs(qin)/vsup*1e15
    echo "cin_clk_ff = $&cin_ff"
  end
end

echo "start_failures = $&start_failures"
quit
.endc

.end
