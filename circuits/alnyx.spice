* Alnyx clock loop
.subckt alnyx CKP CKN IBIAS INJ_EN BAND0 BAND1 BAND2 HOLD FORCE FDIR ICP0 ICP1
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 SAMPLE PRESCK SLIPA0 SLIPA1 SLIPB0 SLIPB1 DIV VDD VSS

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

* Compare stage 1's delay with stage 2's: PH0 against the midpoint of PH7 and PH1
Xtrack tap7 tap1 tap0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 SAMPLE sampleb VDD VSS bbpd

* presence divider and Gray count on the receiver output
Xpdiv rxp rxn nbias half halfb VDD VSS cml_div2
Xpchain half halfb PRESCK gray0 gray1 VDD VSS tspc_chain

* Gray count sampled on PH4 and PH5, half an input period apart
Xslipa tap4 gray0 gray1 SLIPA0 SLIPA1 VDD VSS slip_sampler
Xslipb tap5 gray0 gray1 SLIPB0 SLIPB1 VDD VSS slip_sampler

* dummy samplers, data held high so that they barely switch
Xslip0 tap0 VDD VDD slip00 slip01 VDD VSS slip_sampler
Xslip1 tap1 VDD VDD slip10 slip11 VDD VSS slip_sampler
Xslip2 tap2 VDD VDD slip20 slip21 VDD VSS slip_sampler
Xslip3 tap3 VDD VDD slip30 slip31 VDD VSS slip_sampler
Xslip6 tap6 VDD VDD slip60 slip61 VDD VSS slip_sampler
Xslip7 tap7 VDD VDD slip70 slip71 VDD VSS slip_sampler

* divider and pump
Xdiv tap2 DIV win VDD VSS div8
Xcp sampleb SAMPLE win HOLD FORCE FDIR ICP0 ICP1 nbias vctrl VDD VSS charge_pump

* wire loads, 0.15 fF per um of estimated route
Cw_rxp rxp VSS 15f $ 100 um receiver to injector and presence divider
Cw_rxn rxn VSS 15f $ 100 um receiver to dummy and presence divider
Cw_vcm vcm VSS 15f $ 100 um receiver to dummy injectors
Cw_vctrl vctrl VSS 15f $ 100 um pump to ring
Cw_nbias nbias VSS 30f $ 200 um bias to ring and pump
Cw_tap0 tap0 VSS 9f $ 60 um buffer to tracking sampler
Cw_tap1 tap1 VSS 9f $ 60 um buffer to tracking sampler
Cw_tap2 tap2 VSS 9f $ 60 um buffer to divider
Cw_tap3 tap3 VSS 9f $ 60 um buffer to interpolator
Cw_tap4 tap4 VSS 9f $ 60 um buffer to slip sampler
Cw_tap5 tap5 VSS 9f $ 60 um buffer to slip sampler
Cw_tap6 tap6 VSS 9f $ 60 um buffer to interpolator
Cw_tap7 tap7 VSS 9f $ 60 um buffer to tracking sampler
Cw_half half VSS 1.5f $ 10 um divide-by-two to chain
Cw_halfb halfb VSS 1.5f $ 10 um divide-by-two to chain
Cw_gray0 gray0 VSS 15f $ 100 um chain to the slip samplers
Cw_gray1 gray1 VSS 15f $ 100 um chain to the slip samplers
Cw_up SAMPLE VSS 7.5f $ 50 um sampler to pump
Cw_dn sampleb VSS 7.5f $ 50 um sampler to pump
Cw_win win VSS 7.5f $ 50 um divider to pump

* Even out the tap loads at the 7.5 fF that TAP1 carries beyond its slip sampler, the tracking
* sampler's CKB (CKA 2.8 fF, CKB 7.5 fF, DIN 3.4 fF, divider clock 5 fF at tt).
Cd_tap0 tap0 VSS 4.1f $ beside the tracking DIN
Cd_tap2 tap2 VSS 2.5f $ beside the divider clock
Cd_tap3 tap3 VSS 7.5f
Cd_tap4 tap4 VSS 7.5f
Cd_tap5 tap5 VSS 7.5f
Cd_tap6 tap6 VSS 7.5f
Cd_tap7 tap7 VSS 4.7f $ beside the tracking CKA
.ends alnyx
