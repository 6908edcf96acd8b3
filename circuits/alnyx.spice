* Alnyx clock loop
.subckt alnyx CKP CKN IBIAS INJ_EN BAND0 BAND1 BAND2 HOLD FORCE FDIR ICP0 ICP1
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

* Compare stage 1's delay with stage 2's: PH0 against the midpoint of PH7 and PH1
Xtrack tap7 tap1 tap0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 SAMPLE sampleb VDD VSS bbpd

* presence samplers half an input period apart, trim at mid code 128
Xpresa tap4 tap4 repout VSS VSS VSS VSS VSS VSS VSS VDD PRESENT_A presab VDD VSS bbpd
Xpresb tap5 tap5 repout VSS VSS VSS VSS VSS VSS VSS VDD PRESENT_B presbb VDD VSS bbpd

* quarter-period sampler at the blend of PH4 and PH5, the second bit of the Gray phase count
Xpresq tap4 tap5 repout VSS VSS VSS VSS VSS VSS VSS VDD QUARTER presqb VDD VSS bbpd

* divider and pump
Xdiv tap2 DIV win VDD VSS div8
Xcp sampleb SAMPLE win HOLD FORCE FDIR ICP0 ICP1 nbias vctrl VDD VSS charge_pump

* wire loads, 0.15 fF per um of estimated route
Cw_rxp rxp VSS 15f $ 100 um receiver to injector and replica
Cw_rxn rxn VSS 15f $ 100 um receiver to dummy and replica
Cw_vcm vcm VSS 15f $ 100 um receiver to dummy injectors
Cw_vctrl vctrl VSS 15f $ 100 um pump to ring
Cw_nbias nbias VSS 30f $ 200 um bias to ring and pump
Cw_tap0 tap0 VSS 9f $ 60 um buffer to tracking sampler
Cw_tap1 tap1 VSS 9f $ 60 um buffer to tracking sampler
Cw_tap2 tap2 VSS 9f $ 60 um buffer to divider
Cw_tap3 tap3 VSS 9f $ 60 um buffer to interpolator
Cw_tap4 tap4 VSS 9f $ 60 um buffer to presence sampler
Cw_tap5 tap5 VSS 9f $ 60 um buffer to presence sampler
Cw_tap6 tap6 VSS 9f $ 60 um buffer to interpolator
Cw_tap7 tap7 VSS 9f $ 60 um buffer to tracking sampler
Cw_reptap reptap VSS 1.5f $ 10 um, replica tap unused
Cw_repout repout VSS 12f $ 80 um replica to the three presence samplers
Cw_up SAMPLE VSS 7.5f $ 50 um sampler to pump
Cw_dn sampleb VSS 7.5f $ 50 um sampler to pump
Cw_win win VSS 7.5f $ 50 um divider to pump

* Even out the tap loads at the 17.8 fF that TAP5 carries, a presence sampler's tied clock pins and the
* quarter sampler's CKB (CKA 2.8 fF, CKB 7.5 fF, DIN 3.4 fF, divider clock 5 fF at tt).
Cd_tap0 tap0 VSS 14.4f $ beside the tracking DIN
Cd_tap1 tap1 VSS 10.3f $ beside the tracking CKB
Cd_tap2 tap2 VSS 12.8f $ beside the divider clock
Cd_tap3 tap3 VSS 17.8f
Cd_tap4 tap4 VSS 4.7f $ beside a tied presence clock and the quarter CKA
Cd_tap6 tap6 VSS 17.8f
Cd_tap7 tap7 VSS 15f $ beside the tracking CKA
.ends alnyx
