* bbpd blended-edge phase sampler

.subckt bbpd CKA CKB DIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 Q QB VDD VSS

* clock blend
XPU blend CKA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XRPU so both nodes carry the same load
XRA blend la VSS sky130_fd_pr__res_xhigh_po_0p35 l=16 $ 118 kohm, 1.8 ns with 15 fF keeps the comparator inputs above 1.2 V
XSA la CKA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 2 kohm is under 2% of the leg
XRB blend lb VSS sky130_fd_pr__res_xhigh_po_0p35 l=16 $ equal to XRA so both edges carry equal weight
XSB lb CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XSA
XCB blend VSS sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ 7.6 fF, with the legs a 1.8 ns time constant
Cwb blend VSS 2.25f $ 15 um route

* trim bias, three segments of equal unit devices so the binary weights hold in every bin and corner
XRREF VDD kref VSS sky130_fd_pr__res_xhigh_po_0p35 l=27 $ 200 kohm, about 2 uA, the same film as the blend legs so the step in ps tracks them
XKD kref kref nref VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low threshold, so the cascode bias leaves XRREF over 0.5 V at 1.71 V
XNREF nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four units of 64 steps, long so the copies barely follow their drain voltage
XNB1 pb nref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 64 steps into the middle segment
XPBD pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long for the same reason
XPB nb pb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XPBD
XNB nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ eight units of 8 steps
XNC1 pc nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 8 steps into the low segment
XPCD pc pc VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XPBD
XPC nlow pc VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XPBD
XNLOW nlow nlow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ eight units of one step, about 8 nA
XNANC pref nref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 128 steps for the anchor
XPREF pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, equal to XPANC
XDN VSS nref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 130 fF gate, so the blend's swing barely moves the bias
XDB VSS nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to XDN
XDL VSS nlow VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to XDN
XDK VSS kref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to XDN
XDP VDD pref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to XDN, for the anchor

* trim current on the blend, sinking where TRIMk is low
* Each sink has its source on its own trim line, so a low bit turns it on and a high bit leaves it off with no switch.
* The cascode holds the sinks' drains still while the blend falls, and puts one small drain on the blend.
XK blend kref casc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short, so it stays saturated down to a blend of 0.9 V
XD7 casc nref TRIM7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 128 steps
XD6 casc nref TRIM6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 64 steps
XD5 casc nb TRIM5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 32 steps
XD4 casc nb TRIM4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 16 steps
XD3 casc nb TRIM3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 8 steps
XD2 casc nlow TRIM2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 4 steps
XD1 casc nlow TRIM1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2 steps
XD0 casc nlow TRIM0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one step
XPANC blend pref VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 128 steps into the blend, so the net trim current is zero at code 127. Minimum gate, because near VDD it runs in triode and its channel loads the blend.
Cwc casc VSS 0.45f $ 3 um route

* replica blend on DIN
XRPU rblend DIN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores rblend to VDD within one 312 ps DIN low phase
XRR1 rblend rl VSS sky130_fd_pr__res_xhigh_po_0p35 l=16 $ copy of XRA
XRR2 rblend rl VSS sky130_fd_pr__res_xhigh_po_0p35 l=16 $ copy of XRB
XRS rl DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.12 as=0.24 pd=1.42 ps=2.84 $ XSA and XSB as two fingers
XRK rblend VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drain load of XK, held off
XRPANC rblend VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drain load of XPANC, held off
XCR rblend VSS sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ copy of XCB
Cwr rblend VSS 2.25f $ 15 um route, equal to Cwb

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
