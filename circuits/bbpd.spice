* bbpd blended-edge phase sampler

.subckt bbpd CKA CKB DIN TRIM0 TRIM1 TRIM2 Q QB VDD VSS

* clock blend
XPU blend CKA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XRPU so both nodes carry the same load
XRA blend la VSS sky130_fd_pr__res_xhigh_po_0p35 l=16 $ 118 kohm, 1.8 ns with 15 fF keeps the comparator inputs above 1.2 V
XSA la CKA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 2 kohm is under 2% of the leg
XRB blend lb VSS sky130_fd_pr__res_xhigh_po_0p35 l=16 $ equal to XRA so both edges carry equal weight
XSB lb CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XSA
XCB blend VSS sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ 7.6 fF, brings the node to 15 fF for a 4.6 ps trim step
Cwb blend VSS 2.25f $ 15 um route

* trim varactors, channel on while TRIMk is low
XT0 TRIM0 blend TRIM0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one step, about 0.4 fF
XT1 TRIM1 blend TRIM1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two steps
XT2 TRIM2 blend TRIM2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four steps

* replica blend on DIN
XRPU rblend DIN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores rblend to VDD within one 312 ps DIN low phase
XRR1 rblend rl VSS sky130_fd_pr__res_xhigh_po_0p35 l=16 $ copy of XRA
XRR2 rblend rl VSS sky130_fd_pr__res_xhigh_po_0p35 l=16 $ copy of XRB
XRS rl DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.12 as=0.24 pd=1.42 ps=2.84 $ XSA and XSB as two fingers
XRT0 VSS rblend VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ XT0 and XT1 as set at code 4
XRT2 VDD rblend VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ XT2 as set at code 4
XCR rblend VSS sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ copy of XCB
Cwr rblend VSS 2.75f $ 15 um route, and 0.5 fF more that centres the offset at tt

* strongarm comparator, deciding while CKB is high
XM7 tail CKB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide so the tail follows the 50 ps CKB edge
XM1 x rblend tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ commits before rblend is restored, about 170 ps after CKB
XM2 y blend tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XM1
XM3 resetb setb x VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ latch gain over the SR input load
XM4 setb resetb y VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ equal to XM3
XM5 resetb setb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ matched to XM3 for a mid-rail trip point
XM6 setb resetb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ equal to XM5
XP1 resetb CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 1.2 ns to reset
XP2 setb CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XP3 x CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, clears x of the last decision
XP4 y CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, clears y of the last decision
XP5 tail CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, keeps XM1 and XM2 off while CKB is low
Cwx x VSS 0.45f $ 3 um route
Cwy y VSS 0.45f $ 3 um route
Cwt tail VSS 0.75f $ 5 um route
Cws setb VSS 1.2f $ 8 um route
Cwq resetb VSS 1.2f $ 8 um route

* nand sr latch
XS1N s1 setb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ grounded source, so setb sees the same load whatever Q holds
XS2N Q QB s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series still pull the 15 fF load low quickly
XS1P Q setb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kept weak so setb near mid-rail cannot flip the latch
XS2P Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ finishes the rise of Q and holds it
XR1N r1 resetb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XS1N
XR2N QB Q r1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XS2N
XR1P QB resetb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XS1P
XR2P QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XS2P
Cwo1 Q VSS 0.75f $ 5 um route inside the cell
Cwo2 QB VSS 0.75f $ 5 um route inside the cell

.ends bbpd
