* Alnyx clock buffer

.subckt clkbuf INP INN OUT TAP VDD VSS

* Tail reference
XRR VDD nref VSS sky130_fd_pr__res_xhigh_po_0p35 l=16 ; 117 kohm, about 10 uA into XNR
XNR nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; long, so the mirrors match
XNT tail nref VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 120 uA tail, which also holds the delay's supply slope near zero at ss

* Input pair on the ring nodes
* The pair senses the stage differentially, and its drains sit on diodes from VDD,
* so the ring nodes see little Miller charge and none that grows with VDD.
XM1 a INN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; standard VT, so the idle side stays off when the ring's low level is high
XM2 b INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; matches XM1

* Diode loads with bleed
* The bleed keeps the idle diode conducting, so that it leaves subthreshold quickly
* at the next edge.
XP1 a a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; small, for a fast load node
XP2 b b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matches XP1
XBA a nref VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; 5 uA bleed, which the mirrors copy, so it is kept small
XBB b nref VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; matches XBA

* Mirrors to a single CMOS node
* The rising edge of o, which the rising PH edge follows, comes through one mirror.
* The pull-down goes through two, so it is given the larger gain. The ratio of the
* two gains sets how long the rising edge waits for XN4 to let go, which trades
* the delay against its supply slope.
XP3 o b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58    ; three times the branch current
XP4 c a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; one branch current, to save power
XN3 c c VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; small diode, so XN4 gains 4
XN4 o c VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 4 branch currents against 3 from XP3, for a shorter wait at the rising edge

* Predriver
XM1N drive o VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; low threshold and strong, so drive falls early in the rise of o
XM1P drive o VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; weak, to hold the trip point low

* Output drivers
XMON OUT drive VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58    ; sized for 150 fF
XMOP OUT drive VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58    ; 2.9x NMOS, so the rising edge makes up part of its wait in the mirrors
XMTN TAP drive VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; 20 fF of taps
XMTP TAP drive VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; 2x NMOS for equal edges

* Wire loads
Cwref nref VSS 0.75f   ; 5 um
Cwtail tail VSS 0.75f  ; 5 um
Cwa a VSS 0.75f        ; 5 um
Cwb b VSS 0.75f        ; 5 um
Cwc c VSS 0.75f        ; 5 um
Cwo o VSS 0.75f        ; 5 um
Cwd drive VSS 2.25f    ; 15 um
Cwout OUT VSS 3f       ; 20 um to the cell edge
Cwtap TAP VSS 1.5f     ; 10 um to the cell edge

.ends clkbuf
