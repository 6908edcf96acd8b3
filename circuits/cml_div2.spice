* CML divide-by-two

.subckt cml_div2 CKP CKN NBIAS OUT OUTB VDD VSS

* master latch, tracks while CKP is high
XM1 m1 CKP t1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steers the whole tail at the receiver's 0.5 V swing
XM2 m2 CKN t1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steers the whole tail at the receiver's 0.5 V swing
XM3 mn sb m1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, so the clock pair below keeps its saturation at ss
XM4 mp sp m1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, so the clock pair below keeps its saturation at ss
XM5 mn mp m2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, so the clock pair below keeps its saturation at ss
XM6 mp mn m2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, so the clock pair below keeps its saturation at ss
XM7 t1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 diode units, 40 uA
XR1 VDD mp VSS sky130_fd_pr__res_high_po_0p69 l=16.6 $ 8.3 kohm, 0.33 V swing at 40 uA
XR2 VDD mn VSS sky130_fd_pr__res_high_po_0p69 l=16.6 $ 8.3 kohm, 0.33 V swing at 40 uA

* slave latch, tracks while CKN is high
XM11 s1 CKN t2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steers the whole tail at the receiver's 0.5 V swing
XM12 s2 CKP t2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steers the whole tail at the receiver's 0.5 V swing
XM13 sb mp s1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, so the clock pair below keeps its saturation at ss
XM14 sp mn s1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, so the clock pair below keeps its saturation at ss
XM15 sb sp s2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, so the clock pair below keeps its saturation at ss
XM16 sp sb s2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, so the clock pair below keeps its saturation at ss
XM17 t2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 diode units, 40 uA
XR11 VDD sp VSS sky130_fd_pr__res_high_po_0p69 l=16.6 $ 8.3 kohm, 0.33 V swing at 40 uA
XR12 VDD sb VSS sky130_fd_pr__res_high_po_0p69 l=16.6 $ 8.3 kohm, 0.33 V swing at 40 uA

* level shift
* Followers drop the slave's outputs by a threshold, so the converter's tail sits low
* enough for its output to reach below an inverter's trip point.
XM21 VDD sp fp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, which keeps a volt of headroom under the followers at ss and 125 C
XM22 VDD sb fn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, which keeps a volt of headroom under the followers at ss and 125 C
XM23 fp NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a diode unit, 10 uA
XM24 fn NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a diode unit, 10 uA

* CML to CMOS converters, one for each output
* Each output rises on the same transition of its own converter, so OUT and OUTB rise exactly an
* input period apart whatever duty cycle the converters give. The chain clocks its two Gray bits
* on those rising edges, which a single converter and an inverter would skew at ss.
XM31 ca fp t3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, fully steered by the 0.33 V swing at the shifted level
XM32 cb fn t3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, fully steered by the 0.33 V swing at the shifted level
XM33 ca ca VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode
XM34 cb ca VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror output, equal to the diode
XM35 t3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 diode unit, 20 uA
XM36 ob cb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores full swing
XM37 ob cb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS for a centred trip point
XM38 OUT ob VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the chain's first clock pins
XM39 OUT ob VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS for a centred trip point
XM41 da fn t4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XM31, inputs swapped
XM42 db fp t4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XM32, inputs swapped
XM43 da da VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode
XM44 db da VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror output, equal to the diode
XM45 t4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 diode unit, 20 uA
XM46 obb db VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores full swing
XM47 obb db VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS for a centred trip point
XM48 OUTB obb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the Gray flop's clock pins
XM49 OUTB obb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS for a centred trip point

* wire loads
Cwmp mp VSS 1.5f $ 10 um
Cwmn mn VSS 1.5f $ 10 um
Cwsp sp VSS 1.5f $ 10 um
Cwsb sb VSS 1.5f $ 10 um
Cwcb cb VSS 0.6f $ 4 um
Cwdb db VSS 0.6f $ 4 um
Cwob ob VSS 0.6f $ 4 um
Cwobb obb VSS 0.6f $ 4 um
Cwout OUT VSS 1.5f $ 10 um
Cwoutb OUTB VSS 1.5f $ 10 um

.ends cml_div2
