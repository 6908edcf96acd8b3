* Alnyx ring oscillator

.subckt ring INJ VCM INJ_EN BAND0 BAND1 BAND2 VCTRL NBIAS S1P S1N S2P S2N S3P S3N S4P S4N VBN VDD VSS

* Stage 1 (inputs crossed)
XLDP1 S1P S1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ diode load, low VT at twice the minimum length, W sets 400 MHz at VCTRL 0.85 V in band 3 at tt
XLCP1 S1P VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ control load, equal to the diode
XLDN1 S1N S1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ diode load, low VT at twice the minimum length, W sets 400 MHz at VCTRL 0.85 V in band 3 at tt
XLCN1 S1N VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ control load, equal to the diode
XINP1 S1N S4N T1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ low VT and wide: tail node stays above 0.45 V
XINN1 S1P S4P T1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ L=0.3 for flicker noise
XTAIL1 T1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half the stage current
XINJ1 T1 INJG X1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ wide for high gm/I at about 60 uA
XISRC1 X1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal to the tail, so the injector share stays near half
XCINJ X1 VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF AC ground, returned to VDD so X1 follows the input common mode

* Stage 2
XLDP2 S2P S2P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ diode load, low VT at twice the minimum length, W sets 400 MHz at VCTRL 0.85 V in band 3 at tt
XLCP2 S2P VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ control load, equal to the diode
XLDN2 S2N S2N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ diode load, low VT at twice the minimum length, W sets 400 MHz at VCTRL 0.85 V in band 3 at tt
XLCN2 S2N VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ control load, equal to the diode
XINP2 S2N S1P T2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ low VT and wide: tail node stays above 0.45 V
XINN2 S2P S1N T2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ L=0.3 for flicker noise
XTAIL2 T2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half the stage current
XINJ2 T2 VCMR X2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ dummy injector, same DC as stage 1
XISRC2 X2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal to the tail

* Stage 3
XLDP3 S3P S3P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ diode load, low VT at twice the minimum length, W sets 400 MHz at VCTRL 0.85 V in band 3 at tt
XLCP3 S3P VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ control load, equal to the diode
XLDN3 S3N S3N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ diode load, low VT at twice the minimum length, W sets 400 MHz at VCTRL 0.85 V in band 3 at tt
XLCN3 S3N VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ control load, equal to the diode
XINP3 S3N S2P T3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ low VT and wide: tail node stays above 0.45 V
XINN3 S3P S2N T3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ L=0.3 for flicker noise
XTAIL3 T3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half the stage current
XINJ3 T3 VCMR X3 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ dummy injector, same DC as stage 1
XISRC3 X3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal to the tail

* Stage 4
XLDP4 S4P S4P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ diode load, low VT at twice the minimum length, W sets 400 MHz at VCTRL 0.85 V in band 3 at tt
XLCP4 S4P VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ control load, equal to the diode
XLDN4 S4N S4N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ diode load, low VT at twice the minimum length, W sets 400 MHz at VCTRL 0.85 V in band 3 at tt
XLCN4 S4N VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ control load, equal to the diode
XINP4 S4N S3P T4 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ low VT and wide: tail node stays above 0.45 V
XINN4 S4P S3N T4 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ L=0.3 for flicker noise
XTAIL4 T4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half the stage current
XINJ4 T4 VCMR X4 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ dummy injector, same DC as stage 1
XISRC4 X4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal to the tail

* Band banks
XCB0S1P S1P B0S1P sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ one unit
XSB0S1P B0S1P BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ R*C under 30 ps
XCB1S1P S1P B1S1P sky130_fd_pr__cap_mim_m3_1 w=2.2 l=4.55  $ two units
XSB1S1P B1S1P BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ scaled with its cap
XCB2S1P S1P B2S1P sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55  $ four units
XSB2S1P B2S1P BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ scaled with its cap
XCB0S1N S1N B0S1N sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ one unit
XSB0S1N B0S1N BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ R*C under 30 ps
XCB1S1N S1N B1S1N sky130_fd_pr__cap_mim_m3_1 w=2.2 l=4.55  $ two units
XSB1S1N B1S1N BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ scaled with its cap
XCB2S1N S1N B2S1N sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55  $ four units
XSB2S1N B2S1N BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ scaled with its cap
XCB0S2P S2P B0S2P sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ one unit
XSB0S2P B0S2P BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ R*C under 30 ps
XCB1S2P S2P B1S2P sky130_fd_pr__cap_mim_m3_1 w=2.2 l=4.55  $ two units
XSB1S2P B1S2P BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ scaled with its cap
XCB2S2P S2P B2S2P sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55  $ four units
XSB2S2P B2S2P BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ scaled with its cap
XCB0S2N S2N B0S2N sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ one unit
XSB0S2N B0S2N BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ R*C under 30 ps
XCB1S2N S2N B1S2N sky130_fd_pr__cap_mim_m3_1 w=2.2 l=4.55  $ two units
XSB1S2N B1S2N BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ scaled with its cap
XCB2S2N S2N B2S2N sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55  $ four units
XSB2S2N B2S2N BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ scaled with its cap
XCB0S3P S3P B0S3P sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ one unit
XSB0S3P B0S3P BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ R*C under 30 ps
XCB1S3P S3P B1S3P sky130_fd_pr__cap_mim_m3_1 w=2.2 l=4.55  $ two units
XSB1S3P B1S3P BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ scaled with its cap
XCB2S3P S3P B2S3P sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55  $ four units
XSB2S3P B2S3P BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ scaled with its cap
XCB0S3N S3N B0S3N sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ one unit
XSB0S3N B0S3N BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ R*C under 30 ps
XCB1S3N S3N B1S3N sky130_fd_pr__cap_mim_m3_1 w=2.2 l=4.55  $ two units
XSB1S3N B1S3N BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ scaled with its cap
XCB2S3N S3N B2S3N sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55  $ four units
XSB2S3N B2S3N BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ scaled with its cap
XCB0S4P S4P B0S4P sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ one unit
XSB0S4P B0S4P BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ R*C under 30 ps
XCB1S4P S4P B1S4P sky130_fd_pr__cap_mim_m3_1 w=2.2 l=4.55  $ two units
XSB1S4P B1S4P BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ scaled with its cap
XCB2S4P S4P B2S4P sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55  $ four units
XSB2S4P B2S4P BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ scaled with its cap
XCB0S4N S4N B0S4N sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ one unit
XSB0S4N B0S4N BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ R*C under 30 ps
XCB1S4N S4N B1S4N sky130_fd_pr__cap_mim_m3_1 w=2.2 l=4.55  $ two units
XSB1S4N B1S4N BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ scaled with its cap
XCB2S4N S4N B2S4N sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55  $ four units
XSB2S4N B2S4N BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ scaled with its cap

* Ring wires
CwS1P S1P VSS 6f  $ 40 um route
CwS1N S1N VSS 6f  $ 40 um route
CwS2P S2P VSS 6f  $ 40 um route
CwS2N S2N VSS 6f  $ 40 um route
CwS3P S3P VSS 6f  $ 40 um route
CwS3N S3N VSS 6f  $ 40 um route
CwS4P S4P VSS 6f  $ 40 um route
CwS4N S4N VSS 6f  $ 40 um route

* Replica half stage
XRLD REP REP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ half of a stage load
XRLC REP VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ half of a stage load
XRIN REP VDD TR VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half of a pair device, held on
XRTAIL TR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of a tail
XRINJ TR VCMR XR VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half of an injector
XRSRC XR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of an injector source

* Replica band bank
* The replica carries one node's bank, switched by the same bits, so that the bank's pull on the loads
* under a supply slope reaches VBN. Without it that pull set 11.5 MHz/V of the ring's supply figure at ff.
XRCB0 REP RB0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ one unit, as on a ring node
XRSB0 RB0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as on a ring node
XRCB1 REP RB1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=4.55  $ two units
XRSB1 RB1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ scaled with its cap
XRCB2 REP RB2 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55  $ four units
XRSB2 RB2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ scaled with its cap

* Replica amplifier bias
XBNS PB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NBIAS mirror, 20 uA
XBPS PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ VDD-referred gate for the fold sources
XBNC PC NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NBIAS mirror, 10 uA
XBPC PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode gate about 1 V below VDD, so VBN can reach 1.1 V at 1.71 V

* Replica amplifier
* A folded cascode, so every input and cascode sees the same supply step on both sides
* and the output mirror is referred to ground with VBN.
XATAILA TA NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NBIAS mirror, 20 uA
XATAILB TA NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second unit, 40 uA for loop gain at 10 MHz
XAINRA FR REP TA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low VT for inputs down to 0.6 V
XAINRB FR REP TA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low VT for inputs down to 0.6 V
XAINCA FC VCTRL TA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low VT for inputs down to 0.6 V
XAINCB FC VCTRL TA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low VT for inputs down to 0.6 V
XASR FR PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fold source, 40 uA, twice the input share
XASC FC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fold source, 40 uA, twice the input share
XACR DN PC FR VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ isolates the fold node from VBN, 20 uA
XACC VBN PC FC VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ isolates the fold node from VBN, 20 uA
XAMD DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ output mirror referred to ground, as VBN is
XAMO VBN DN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal to XAMD
CwVBN VBN VSS 18f  $ 120 um route
CwVCTRL VCTRL VDD 18f  $ 120 um route, shielded by VDD so VCTRL follows supply ripple

* Start-up
XSUP SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, long to keep its current small
XSSEN SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds SU low at the normal VBN of 0.7 to 1.0 V
XSKICK VDD SU VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lifts VBN while SU is high

* Injector gate reference
* The dummies, the replica and the idle injector follow VDD above 1 MHz, as the receiver
* output does. Held on VCM alone they sat still while the tails moved with VDD.
XRCM VCM VCMR VSS sky130_fd_pr__res_xhigh_po_0p35 l=27  $ 200 kohm, corner near 0.8 MHz with XCCM
XCCM VCMR VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, returned to VDD as the receiver output is

* Injection switch
XENP ENB INJ_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
XENN ENB INJ_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
XTGIP INJG ENB INJ VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wide PMOS passes the 1.3 V signal
XTGIN INJG INJ_EN INJ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ helps below 1 V
XTGVP INJG INJ_EN VCMR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches the INJ side
XTGVN INJG ENB VCMR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the INJ side
CwINJG INJG VSS 2.25f  $ 15 um route
.ends ring
