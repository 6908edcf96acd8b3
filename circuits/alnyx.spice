* Alnyx clock loop
.subckt alnyx CKP CKN IBIAS INJ_EN BAND0 BAND1 BAND2 HOLD FORCE FDIR PRESET ICP0 ICP1
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 SAMPLE PRESENT_A PRESENT_B QUARTER DIV VDD VSS

* receiver
Xrx CKP CKN IBIAS rxp rxn vcm nbias VDD VSS cml_rx

* ring with injector and bands
Xring rxp vcm INJ_EN BAND0 BAND1 BAND2 vctrl nbias s1p s1n s2p s2n s3p s3n s4p s4n vbn VDD VSS ring

* phase buffers, PH4 to PH7 on the complements
Xph0 s1p s1n PH0 tap0 VDD VSS clkbuf
Xph1 s2p s2n PH1 tap1 VDD VSS clkbuf
Xph2 s3p s3n PH2 tap2 VDD VSS clkbuf
Xph3 s4p s4n PH3 tap3 VDD VSS clkbuf
Xph4 s1n s1p PH4 tap4 VDD VSS clkbuf
Xph5 s2n s2p PH5 tap5 VDD VSS clkbuf
Xph6 s3n s3p PH6 tap6 VDD VSS clkbuf
Xph7 s4n s4p PH7 tap7 VDD VSS clkbuf

* replica of the clock path on the receiver output
Xrep rxp rxn repout reptap VDD VSS repbuf

* injection phase detector on the stage 1 and stage 2 blend, clocked by the receiver, held on stages 2 and 3 and enabled from PH2
Xtrack s1p s1n s2p s2n s3p s3n rxp rxn vbn tap2 VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 SAMPLE sampleb VDD VSS ipd

* dummy blend pairs on stages 3 and 4, equal to the detector's
XD3P VDD s3p d3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of a blend pair device
XD3N VDD s3n d3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of a blend pair device
XD3T d3 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the pair's share at mid code, 15 uA at tt
XD4P VDD s4p d4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of a blend pair device
XD4N VDD s4n d4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of a blend pair device
XD4T d4 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XD3T

* dummy hold clock pairs on stages 1 and 4, equal to the detector's pairs on stages 2 and 3
XH1P VDD s1p h1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of a hold clock pair device
XH1N VDD s1n h1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of a hold clock pair device
XH1T h1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the detector's hold clock tail
XH4P VDD s4p h4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of a hold clock pair device
XH4N VDD s4n h4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of a hold clock pair device
XH4T h4 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XH1T

* dummy enable gates on the other taps, equal to the detector's comparator clock
XE0N VSS tap0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the comparator tail
XE0P VDD tap0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ the four reset devices
XE1N VSS tap1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the comparator tail
XE1P VDD tap1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ the four reset devices
XE3N VSS tap3 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the comparator tail
XE3P VDD tap3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ the four reset devices
XE4N VSS tap4 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the comparator tail
XE4P VDD tap4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ the four reset devices
XE5N VSS tap5 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the comparator tail
XE5P VDD tap5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ the four reset devices
XE6N VSS tap6 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the comparator tail
XE6P VDD tap6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ the four reset devices
XE7N VSS tap7 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the comparator tail
XE7P VDD tap7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ the four reset devices
Cw_s1 s1p VSS 3f $ 20 um ring to detector, one for each ring node
Cw_s1n s1n VSS 3f $ 20 um
Cw_s2 s2p VSS 3f $ 20 um
Cw_s2n s2n VSS 3f $ 20 um
Cw_s3 s3p VSS 3f $ 20 um to the dummy pair
Cw_s3n s3n VSS 3f $ 20 um
Cw_s4 s4p VSS 3f $ 20 um to the dummy pair
Cw_s4n s4n VSS 3f $ 20 um

* presence samplers half an input period apart, trim at mid code 128
Xpresa tap4 tap4 repout VSS VSS VSS VSS VSS VSS VSS VDD PRESENT_A presab VDD VSS bbpd
Xpresb tap5 tap5 repout VSS VSS VSS VSS VSS VSS VSS VDD PRESENT_B presbb VDD VSS bbpd

* quarter-period sampler at the blend of PH4 and PH5, the second bit of the Gray phase count
Xpresq tap4 tap5 repout VSS VSS VSS VSS VSS VSS VSS VDD QUARTER presqb VDD VSS bbpd

* divider and pump
Xdiv tap2 DIV win VDD VSS div8
Xcp sampleb SAMPLE win HOLD FORCE FDIR PRESET ICP0 ICP1 nbias vctrl VDD VSS charge_pump

* wire loads, 0.15 fF per um of estimated route
Cw_rxp rxp VSS 15f $ 100 um receiver to injector and replica
Cw_rxn rxn VSS 15f $ 100 um receiver to dummy and replica
Cw_vcm vcm VSS 15f $ 100 um receiver to dummy injectors
Cw_vctrl vctrl VSS 15f $ 100 um pump to ring
Cw_nbias nbias VSS 30f $ 200 um bias to ring and pump
Cw_tap0 tap0 VSS 9f $ 60 um buffer to its dummy enable gate
Cw_tap1 tap1 VSS 9f $ 60 um buffer to its dummy enable gate
Cw_tap2 tap2 VSS 9f $ 60 um buffer to divider and the detector's enable
Cw_tap3 tap3 VSS 9f $ 60 um buffer to interpolator
Cw_tap4 tap4 VSS 9f $ 60 um buffer to presence sampler
Cw_tap5 tap5 VSS 9f $ 60 um buffer to presence sampler
Cw_tap6 tap6 VSS 9f $ 60 um buffer to interpolator
Cw_tap7 tap7 VSS 9f $ 60 um buffer to its dummy enable gate
Cw_reptap reptap VSS 1.5f $ 10 um, replica tap unused
Cw_repout repout VSS 12f $ 80 um replica to the three presence samplers
Cw_up SAMPLE VSS 7.5f $ 50 um sampler to pump
Cw_dn sampleb VSS 7.5f $ 50 um sampler to pump
Cw_win win VSS 7.5f $ 50 um divider to pump

* Even out the tap loads at the 17.8 fF that TAP5 carries, a presence sampler's tied clock pins and the
* quarter sampler's CKB (CKA 2.8 fF, CKB 7.5 fF, DIN 3.4 fF, divider clock 5 fF at tt), on top of the
* detector's enable or its dummy on every tap.
Cd_tap0 tap0 VSS 17.8f
Cd_tap1 tap1 VSS 17.8f
Cd_tap2 tap2 VSS 12.8f $ beside the divider clock
Cd_tap3 tap3 VSS 17.8f
Cd_tap4 tap4 VSS 4.7f $ beside a tied presence clock and the quarter CKA
Cd_tap6 tap6 VSS 17.8f
Cd_tap7 tap7 VSS 17.8f
.ends alnyx
