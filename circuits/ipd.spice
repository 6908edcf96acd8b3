* Alnyx injection phase detector

.subckt ipd S1P S1N S2P S2N S3P S3N RXP RXN VBN EN DIV4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 Q QB VDD VSS

* Blend loads
XRBP VDD bp VSS sky130_fd_pr__res_high_po_0p69 l=19 $ 10 kohm, 0.33 V of blend swing at the 33 uA of the two pairs
XRBN VDD bn VSS sky130_fd_pr__res_high_po_0p69 l=19 $ equal to XRBP
Cwbp bp VSS 1.5f $ 10 um route
Cwbn bn VSS 1.5f $ 10 um route

* Blend pairs, stage 1 and stage 2 on one load
XA1P bn S1P c1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low VT keeps c1 high enough for the trim switches and sources
XA1N bp S1N c1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XA1P
XA2P bn S2P c2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XA1P, so the blend is equal at mid code
XA2N bp S2N c2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XA1P
Cwc1 c1 VSS 0.75f $ 5 um route
Cwc2 c2 VSS 0.75f $ 5 um route

* Tail cascodes and mode switch
* The cascodes hold the trim nodes still while the pair sources follow the ring's common-mode dip at each
* crossing. With the pair sources on the trim nodes directly, the units' drain capacitance took most of the
* tail current at the dip, and the blend stage's delay rose from about 110 to 226 ps from 125 to -40 C at ss.
* With DIV4 low the stage-2 cascode is cut off and its units join stage 1 through XMB.
XM1S c1 vcas t1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stays saturated down to about 0.5 V on c1
XM2S c2 vcas2 t2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XM1S
XG2N vcas DIV4 vcas2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, passes the cascode bias in divide-by-four
XG2P vcas div2 vcas2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XG2L vcas2 div2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, cuts the stage-2 cascode off in divide-by-two
XMB t1 div2 t2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ joins t2 to t1 in the divide-by-two mode
XMIP div2 DIV4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, a static level
XMIN div2 DIV4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* Unit bias from VBN, 0.13 uA a unit at tt
XBR pr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a twentieth of a ring tail, so the units follow the ring current
XBPD pr pr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
XBPM nu pr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XBPD
XBND nu nu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=48 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 48 units share the reference
XBC VSS nu VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 130 fF on the unit gate, so steering glitches barely move it

* Cascode bias, 0.16 to 0.39 V on the trim nodes from ff at -40 C to tt at 125 C
XBPC vcas pr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XBPM
XBCD vcas vcas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so its gate drive exceeds the cascodes' by the units' headroom
XBCC VSS vcas VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 35 fF, so the cascodes' gate overlap does not move the bias
Cwvcas vcas VSS 1.5f $ 10 um route

* Trim sources, one unit fixed on stage 1 so that code 128 splits 128 to 128
XU0 u0 nu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one unit
XU1 u1 nu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2 units
XU2 u2 nu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 4 units
XU3 u3 nu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 8 units
XU4 u4 nu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 16 units
XU5 u5 nu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 32 units
XU6 u6 nu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=64 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 64 units
XU7 u7 nu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=128 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 128 units
XUF t1 nu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the fixed unit

* Trim steering, a high bit moves its units to stage 2
XS0B t1 trb0 u0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XS0 t2 TRIM0 u0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XS1B t1 trb1 u1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XS1 t2 TRIM1 u1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XS2B t1 trb2 u2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XS2 t2 TRIM2 u2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XS3B t1 trb3 u3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XS3 t2 TRIM3 u3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XS4B t1 trb4 u4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XS4 t2 TRIM4 u4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XS5B t1 trb5 u5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XS5 t2 TRIM5 u5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XS6B t1 trb6 u6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider, 8 uA
XS6 t2 TRIM6 u6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider, 8 uA
XS7B t1 trb7 u7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider, 17 uA
XS7 t2 TRIM7 u7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider, 17 uA
Cwt1 t1 VSS 1.5f $ 10 um route
Cwt2 t2 VSS 1.5f $ 10 um route

* Trim bit complements
XI0P trb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, a static level
XI0N trb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XI1P trb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XI1N trb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XI2P trb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XI2N trb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XI3P trb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XI3N trb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XI4P trb4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XI4N trb4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XI5P trb5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XI5N trb5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XI6P trb6 TRIM6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XI6N trb6 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XI7P trb7 TRIM7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XI7N trb7 TRIM7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* Clock stage, the blend stage with twice its load resistance
* The clock then lags the receiver by the blend stage's RC delay plus the master's own, since the master
* holds the data it saw about one load time constant before the clock edge. The common resistor drops
* the output common mode by about 0.4 V, which leaves the master's clock pair its drain voltage and
* leaves the differential time constant alone.
XRCM VDD ckc VSS sky130_fd_pr__res_high_po_0p69 l=23 $ 12 kohm
XRCP ckc ckp VSS sky130_fd_pr__res_high_po_0p69 l=38 $ 20 kohm, twice XRBP
XRCN ckc ckn VSS sky130_fd_pr__res_high_po_0p69 l=38 $ equal to XRCP
XKP ckn RXP ck VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XA1P
XKN ckp RXN ck VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XA1P
XKS ck vcas kt VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XM1S, so both stages see the same tail
XKT kt nu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=257 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the 257 units of the two blend pairs
Cwckp ckp VSS 1.5f $ 10 um route, equal to Cwbp
Cwckn ckn VSS 1.5f $ 10 um route, equal to Cwbn
Cwck ck VSS 0.75f $ 5 um route
Cwkt kt VSS 0.75f $ 5 um route

* Master latch, tracking while CKP is high and deciding as it falls
XRMP VDD mp VSS sky130_fd_pr__res_high_po_0p69 l=19 $ 10 kohm, 0.3 V of swing at 30 uA
XRMN VDD mn VSS sky130_fd_pr__res_high_po_0p69 l=19 $ equal to XRMP
XMDP mn bp dm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low VT leaves the clock pair its drain voltage
XMDN mp bn dm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XMDP
XMXP mp mn xm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loop gain over 1 at the load
XMXN mn mp xm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XMXP
XMCT dm ckp km VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one gate on each clock output, as the blend outputs carry
XMCL xm ckn km VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XMCT
XMT km VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a ring tail, 30 uA at tt
Cwmp mp VSS 1.5f $ 10 um route
Cwmn mn VSS 1.5f $ 10 um route
Cwkm km VSS 0.75f $ 5 um route

* Slave latch, clocked by the receiver directly and holding each decision for one input period
XRSP VDD sp VSS sky130_fd_pr__res_high_po_0p69 l=19 $ equal to XRMP
XRSN VDD sn VSS sky130_fd_pr__res_high_po_0p69 l=19 $ equal to XRMP
XSDP sn mp ds VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XMDP
XSDN sp mn ds VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XMDP
XSXP sp sn xs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XMXP
XSXN sn sp xs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XMXP
XSCT ds RXN ks VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XMCT, and with XKP and XKN it loads RXP and RXN alike
XSCL xs RXP ks VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XMCT
XST ks VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XMT
Cwsp sp VSS 1.5f $ 10 um route
Cwsn sn VSS 1.5f $ 10 um route
Cwks ks VSS 0.75f $ 5 um route

* Hold clock stage, an equal blend of ring stages 2 and 3 built as the receiver's clock stage
* The blend crosses 90 input degrees after stage 2, which closes the hold latch near the middle of the slave's hold.
XRHM VDD hckc VSS sky130_fd_pr__res_high_po_0p69 l=23 $ 12 kohm, the clock stage's common-mode drop for the hold latch's clock pair
XRHP hckc hckp VSS sky130_fd_pr__res_high_po_0p69 l=38 $ 20 kohm, equal to XRCP, so the hold clock switches the latch fully
XRHN hckc hckn VSS sky130_fd_pr__res_high_po_0p69 l=38 $ equal to XRHP
XH2P hckn S2P h2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XA1P, so stages 2 and 3 carry the same gate load
XH2N hckp S2N h2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XH2P
XH3P hckn S3P h3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XH2P
XH3N hckp S3N h3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XH2P
XH2T h2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of a ring tail, 15 uA at tt, so the two pairs carry the latches' 30 uA
XH3T h3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XH2T, for an equal blend
Cwhckp hckp VSS 1.5f $ 10 um route
Cwhckn hckn VSS 1.5f $ 10 um route
Cwh2 h2 VSS 0.75f $ 5 um route
Cwh3 h3 VSS 0.75f $ 5 um route

* Hold latch, tracking the slave while HCKN is high and holding for two input periods from the hold clock's rising crossing
* Its clock comes from the ring through CML alone, so the hold does not move with the phase buffers' delay, and
* the enable tap only has to rise somewhere inside those two periods.
XRHLP VDD hp VSS sky130_fd_pr__res_high_po_0p69 l=19 $ equal to XRMP
XRHLN VDD hn VSS sky130_fd_pr__res_high_po_0p69 l=19 $ equal to XRMP
XHDP hn sp dh VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XSDP
XHDN hp sn dh VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XSDP
XHXP hp hn xh VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XMXP, holding for two input periods needs only loop gain over 1
XHXN hn hp xh VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XMXP
XHCT dh hckn kh VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XMCT
XHCL xh hckp kh VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XMCT, and with XHCT it loads both hold clock outputs alike
XHT kh VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XMT
Cwhp hp VSS 1.5f $ 10 um route
Cwhn hn VSS 1.5f $ 10 um route
Cwkh kh VSS 0.75f $ 5 um route

* Strongarm comparator on the hold latch, deciding while EN is high
* Q is high when the blend lies below zero at the decision, which asks the pump to lower VCTRL.
XC7 tail EN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide so the tail follows the tap edge
XC1 x hp tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resolves 0.3 V of latch swing within a few tens of ps
XC2 y hn tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XC1
XC3 resetb setb x VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ latch gain over the SR input load
XC4 setb resetb y VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ equal to XC3
XC5 resetb setb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ matched to XC3 for a mid-rail trip point
XC6 setb resetb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ equal to XC5
XP1 resetb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets while EN is low
XP2 setb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XP3 x EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, clears x of the last decision
XP4 y EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, clears y of the last decision
Cwx x VSS 0.45f $ 3 um route
Cwy y VSS 0.45f $ 3 um route
Cwt tail VSS 0.75f $ 5 um route
Cws setb VSS 1.2f $ 8 um route
Cwr resetb VSS 1.2f $ 8 um route

* NAND SR latch, holding the kept decision for the pump
XS1N s1 setb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ grounded source, so setb sees the same load whatever Q holds
XS2N Q QB s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series still pull the pump gates low quickly
XS1P Q setb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so setb near mid-rail cannot flip the latch
XS2P Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ finishes the rise of Q and holds it
XR1N r1 resetb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XS1N
XR2N QB Q r1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XS2N
XR1P QB resetb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XS1P
XR2P QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XS2P
Cwq1 Q VSS 0.75f $ 5 um route inside the cell
Cwq2 QB VSS 0.75f $ 5 um route inside the cell

.ends ipd
