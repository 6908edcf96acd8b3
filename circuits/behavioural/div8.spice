* Behavioural divide-by-eight
.subckt div8 CLK DIV WIN VDD VSS
Aclk [CLK] [clk_d] clk_in
.model clk_in adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
* Johnson counter: state 1000 lasts one period in eight
A0 q3b clk_d zero zero q0 q0b stage_ff
A1 q0 clk_d zero zero q1 q1b stage_ff
A2 q1 clk_d zero zero q2 q2b stage_ff
A3 q2 clk_d zero zero q3 q3b stage_ff
.model stage_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
Azero zero drop
.model drop d_pulldown(load=0)
Awin [q0 q1b] win_d window_and
.model window_and d_and(rise_delay=10p fall_delay=10p)
Aout [q3 win_d] [DIV WIN] out_bridge
.model out_bridge dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends div8
