* Alnyx receiver replica buffer

.subckt repbuf INP INN OUT TAP VDD VSS

* Coupling and self-bias, INP side
* The bottom plate (c1, metal3) faces the receiver output so that its parasitic does not divide the gate swing.
XCP gate_p INP sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 53 fF, because the 150 mV receiver swing needs the coupling
XRP sense_p gate_p VSS sky130_fd_pr__res_xhigh_po_0p35 l=11 ; 81 kohm, corner above 30 MHz with XCP and the gate
XMPN sense_p gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98    ; gm against the 150 mV input
XMPP sense_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   ; trip point near VDD/2

* Coupling and self-bias, INN side
XCN gate_n INN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; matches XCP
XRN sense_n gate_n VSS sky130_fd_pr__res_xhigh_po_0p35 l=11 ; matches XRP
XMNN sense_n gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98    ; matches XMPN
XMNP sense_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   ; matches XMPP

* Weak cross-coupled pair
XMXN1 sense_n sense_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; long L, weak and better matched
XMXP1 sense_n sense_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; long L, weak and better matched
XMXN2 sense_p sense_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; matches XMXN1
XMXP2 sense_p sense_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; matches XMXP1

* Dummy load on the INN side
XMDN dummy sense_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; copy of XM1N
XMDP dummy sense_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98    ; copy of XM1P

* Predrivers
* The first stage keeps the N/P ratio of the input inverter, so its threshold sits at the bias of the sense node
* and the small swing of the replica instance does not turn into duty error.
XM1N drive1 sense_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; same ratio as XMPN/XMPP
XM1P drive1 sense_p VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98    ; same ratio as XMPN/XMPP
XM2N drive2 drive1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   ; fanout 3 into the drivers
XM2P drive2 drive1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38   ; 2x NMOS for equal edges

* Output drivers
XMON OUT drive2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58          ; sized for 150 fF within 0.375 mW
XMOP OUT drive2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58        ; 2x NMOS for equal edges
XMTN TAP drive2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; 20 fF of taps
XMTP TAP drive2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; 2x NMOS for equal edges

* Wire loads
Cwgp gate_p VSS 0.75f     ; 5 um
Cwgn gate_n VSS 0.75f     ; 5 um
Cwsp sense_p VSS 1.5f     ; 10 um
Cwsn sense_n VSS 1.5f     ; 10 um
Cwd1 drive1 VSS 0.75f     ; 5 um
Cwd2 drive2 VSS 2.25f     ; 15 um
Cwout OUT VSS 3f          ; 20 um to the cell edge
Cwtap TAP VSS 1.5f        ; 10 um to the cell edge

.ends repbuf
