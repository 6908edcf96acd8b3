Alnyx CML receiver testbench
.option reltol=1e-4
.option num_threads=1
.options method=trap

* Source EMF is twice the pad swing, because each 50 ohm source drives a matched 50 ohm termination.
.param f_high=1.6g f_low=1.2g
.param emf_small=0.1 emf_large=0.4
.param wire_load=7.5f

* drive one receiver per frequency and amplitude
.subckt rx_case vdd_node emf=0.1 freq=1.6g
Vp sp 0 SIN(0.9 {emf} {freq} 0 0 0)
Vn sn 0 SIN(0.9 {emf} {freq} 0 0 180)
Rsp sp inp 50
Rsn sn inn 50
Ibias vdd_node ibias 20u
Xdut inp inn ibias outp outn vcm nbias vdd_node 0 cml_rx
Cinjp outp 0 20f
Cinjn outn 0 20f
Cwirep outp 0 {wire_load}
Cwiren outn 0 {wire_load}
.ends rx_case

* feed each case from its own supply
Vsmall_high vdd_a 0 {vdd}
Vlarge_high vdd_b 0 {vdd}
Vsmall_low vdd_c 0 {vdd}
Vlarge_low vdd_d 0 {vdd}
Xsmall_high vdd_a rx_case emf={emf_small} freq={f_high}
Xlarge_high vdd_b rx_case emf={emf_large} freq={f_high}
Xsmall_low vdd_c rx_case emf={emf_small} freq={f_low}
Xlarge_low vdd_d rx_case emf={emf_large} freq={f_low}

.control
set num_threads=1
echo "tb_cml_rx: transient of four cases to 13 ns"
tran 1p 13n 0 2p

* measure over 8 cycles at 1.6 GHz and 6 at 1.2 GHz
echo "tb_cml_rx: measuring from 8 ns to 13 ns"
meas tran max_a max v(xsmall_high.outp) from=8n to=13n
meas tran min_a min v(xsmall_high.outp) from=8n to=13n
meas tran max_b max v(xlarge_high.outp) from=8n to=13n
meas tran min_b min v(xlarge_high.outp) from=8n to=13n
meas tran max_c max v(xsmall_low.outp) from=8n to=13n
meas tran min_c min v(xsmall_low.outp) from=8n to=13n
meas tran max_d max v(xlarge_low.outp) from=8n to=13n
meas tran min_d min v(xlarge_low.outp) from=8n to=13n
meas tran mean_a avg v(xsmall_high.outp) from=8n to=13n
meas tran mean_b avg v(xlarge_high.outp) from=8n to=13n
meas tran mean_c avg v(xsmall_low.outp) from=8n to=13n
meas tran mean_d avg v(xlarge_low.outp) from=8n to=13n
meas tran vcm_a avg v(xsmall_high.vcm) from=8n to=13n
meas tran vcm_b avg v(xlarge_high.vcm) from=8n to=13n
meas tran vcm_c avg v(xsmall_low.vcm) from=8n to=13n
meas tran vcm_d avg v(xlarge_low.vcm) from=8n to=13n
meas tran nbias avg v(xsmall_high.nbias) from=8n to=13n
meas tran supply_i avg i(vsmall_high) from=8n to=13n
meas tran supply_v avg v(vdd_a) from=8n to=13n

* time the 200 mV case at 1.6 GHz from pad crossing to output crossing
let t_in = -1
let t_out = -1
meas tran t_in when v(xsmall_high.inp)=v(xsmall_high.inn) rise=1 from=8n
meas tran t_out when v(xsmall_high.outp)=v(xsmall_high.outn) rise=1 from=$&t_in

* derive figures
let amp_200_mv = 500*(max_a - min_a)
let amp_800_mv = 500*(max_b - min_b)
let amp_200_1g2_mv = 500*(max_c - min_c)
let amp_800_1g2_mv = 500*(max_d - min_d)
let limit_ratio = max(amp_800_mv/amp_200_mv, amp_800_1g2_mv/amp_200_1g2_mv)
let errors = vector(4)
let errors[0] = 1000*(vcm_a - mean_a)
let errors[1] = 1000*(vcm_b - mean_b)
let errors[2] = 1000*(vcm_c - mean_c)
let errors[3] = 1000*(vcm_d - mean_d)
let vcm_error_mv = errors[0]
let worst = abs(errors[0])
foreach case 1 2 3
  if abs(errors[$case]) > worst
    let vcm_error_mv = errors[$case]
    let worst = abs(errors[$case])
  end
end
let out_mean_v = mean_a
let power_mw = -1000*supply_i*supply_v
let nbias_v = nbias

* report figures
echo "amp_200_mv = $&amp_200_mv"
echo "amp_800_mv = $&amp_800_mv"
echo "limit_ratio = $&limit_ratio"
echo "amp_200_1g2_mv = $&amp_200_1g2_mv"
echo "amp_800_1g2_mv = $&amp_800_1g2_mv"
echo "out_mean_v = $&out_mean_v"
echo "vcm_error_mv = $&vcm_error_mv"
if t_in > 0 & t_out > t_in
  let delay_ps = 1e12*(t_out - t_in)
  echo "delay_ps = $&delay_ps"
else
  echo "tb_cml_rx: output crossing not found, delay_ps not printed"
end
echo "power_mw = $&power_mw"
echo "nbias_v = $&nbias_v"

.endc

.end
