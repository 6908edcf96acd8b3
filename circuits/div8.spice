* TSPC divide-by-eight

.subckt div8 CLK DIV WIN VDD VSS

* stage 1, CLK to q1 (CLK/2)
* The clocked NMOS of each output stack sits next to q. While the clock is low
* it keeps the stack node away from the floating q, which lost about 0.2 V of
* its high level to charge sharing at ss with the usual order.
XM101 s1p q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the NMOS to match pull-up
XM102 lat1 CLK s1p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the NMOS to match pull-up
XM103 lat1 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only loads the latch node
XM104 dyn1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak precharge to keep the falling-edge race short
XM105 dyn1 lat1 s1n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair must beat the precharge and drive the wide q1 pull-up
XM106 s1n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair must beat the precharge and drive the wide q1 pull-up
XM107 q1 dyn1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ q1 rise sets the WIN fall, about 20 fF of stage 2 and decoder
XM108 s1q dyn1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ q1 fall is one gate delay from CLK and needs less
XM109 q1 CLK s1q VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ q1 fall is one gate delay from CLK and needs less

* stage 2, q1 to q2 (CLK/4)
XM201 s2p q2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the NMOS to match pull-up
XM202 lat2 q1 s2p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the NMOS to match pull-up
XM203 lat2 q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only loads the latch node
XM204 dyn2 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to hold the precharge back until a slow q1 fall is done
XM205 dyn2 lat2 s2n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair must beat the precharge
XM206 s2n q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair must beat the precharge
XM207 q2 dyn2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives stage 3 clock and decoder
XM208 s2q dyn2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair matched to the PMOS
XM209 q2 q1 s2q VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair matched to the PMOS

* stage 3, q2 to q3 (CLK/8)
XM301 s3p q3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the NMOS to match pull-up
XM302 lat3 q2 s3p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the NMOS to match pull-up
XM303 lat3 q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only loads the latch node
XM304 dyn3 q2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to hold the precharge back until a slow q2 fall is done
XM305 dyn3 lat3 s3n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair must beat the precharge
XM306 s3n q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair must beat the precharge
XM307 q3 dyn3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives only the DIV inverter
XM308 s3q dyn3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair matched to the PMOS
XM309 q3 q2 s3q VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair matched to the PMOS

* DIV driver
* A static inverter isolates the dynamic q3 node from the route to the logic.
XM401 DIV q3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 20 fF load in about 100 ps
XM402 DIV q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ half the PMOS for a centred trip point

* WIN decoder
* WIN decodes count 4 (q3 q2 q1 = 100) as NOR(q1, q2, DIV). It opens when q1
* falls and closes when q1 rises, before the ripple moves q2 and q3. No other
* input moves while q1 is low, which keeps WIN free of glitches without a
* retiming flop.
XM501 w1 DIV VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quiet when q1 falls, wide for a low stack resistance
XM502 w2 q2 w1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quiet when q1 falls, narrower than the top device to spare q2
XM503 WIN q1 w2 VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ sets the WIN rise, next to the output
XM504 WIN q1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ sets the WIN fall, sized against the PMOS stack for a one-period width
XM505 WIN q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switches only while WIN is low
XM506 WIN DIV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switches only while WIN is low

* wire loads
Cwclk CLK VSS 1.5f $ 10 um
Cwq1 q1 VSS 1.8f $ 12 um
Cwq2 q2 VSS 1.5f $ 10 um
Cwq3 q3 VSS 0.6f $ 4 um
Cwdiv DIV VSS 1.2f $ 8 um
Cwwin WIN VSS 0.9f $ 6 um

.ends div8
