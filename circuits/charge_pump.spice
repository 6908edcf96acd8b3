* Alnyx charge pump

.subckt charge_pump UP DN WIN HOLD FORCE FDIR PRESET ICP0 ICP1 NBIAS VCTRL VDD VSS

* reference legs from NBIAS
XMR1 VBP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 300 nA, eight units, always on
XMR2 R2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to XMR1, added by ICP0
XMR3 R3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice XMR1, added by ICP1
XMS1 VBP ICP0 R2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static switch, drop negligible at 300 nA
XMS2 VBP ICP1 R3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static switch, drop negligible at 600 nA

* up source and down sink
XMPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=16 ad=2.32 as=2.61 pd=4.64 ps=6.64 $ sixteen 1 um fingers, the unit of XMPU and XMPN
XMPU X VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=8 nf=3 ad=0.58 as=0.58 pd=1.87 ps=1.87 $ three of the sixteen units, 115 nA at code 1, saturated with 0.4 V at VCTRL 1.3 V
XMPN VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=8 nf=3 ad=0.58 as=0.58 pd=1.87 ps=1.87 $ equal to XMPU so the sink copies the source
XMND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, low Vdsat at 60-240 nA
XMNS Y VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XMND

* decision select, DNI = not (UP and not FORCE or FDIR and FORCE), UPI = not (DN and not FORCE or not FDIR and FORCE)
* With FORCE low the steering follows the sampler as before, and with FORCE high FDIR high steers the up current to VCTRL.
XFI1 FORCEB FORCE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static while centring
XFI2 FORCEB FORCE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static while centring
XDI1 FDIRB FDIR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, FDIR changes between windows
XDI2 FDIRB FDIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, FDIR changes between windows
XAD1 DNI UP AD1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series switch 3 fF well inside a ring cycle
XAD2 AD1 FORCEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XAD1
XAD3 DNI FDIR AD3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XAD1
XAD4 AD3 FORCE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XAD1
XAD5 AD5 UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, as strong as the pull-down
XAD6 AD5 FORCEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XAD5
XAD7 DNI FDIR AD5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XAD5
XAD8 DNI FORCE AD5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XAD5
XAU1 UPI DN AU1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XAD1
XAU2 AU1 FORCEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XAD1
XAU3 UPI FDIRB AU3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XAD1
XAU4 AU3 FORCE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XAD1
XAU5 AU5 DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XAD5
XAU6 AU5 FORCEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XAD5
XAU7 UPI FDIRB AU5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XAD5
XAU8 UPI FORCE AU5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XAD5

* decision steering
XSP1 A DNI X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least channel charge
XSP2 DUM UPI X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to XSP1
XSN1 B DNI Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least channel charge
XSN2 DUM UPI Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to XSN1

* window steering
* Each dummy equals its VCTRL switch and is off for the whole time that switch is on, so the charge
* a dummy leaves on A or B pays for the channel of its VCTRL switch. A code-1 packet is only 0.2 fC.
XTVP VCTRL WINGD A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least channel charge
XTDP DUM WDB A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to XTVP
XTVN VCTRL WING B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least channel charge
XTDN DUM WD B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to XTVN

* window gating
XLH1 HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XLH2 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XLN1 WINGB WIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fF load
XLN2 WINGB HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fF load
XLN3 WINGB WIN LN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fF load
XLN4 LN HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fF load
XLI1 WING WINGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 4 fF load
XLI2 WING WINGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 4 fF load
XLD1 WINGD WING VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate later than WING
XLD2 WINGD WING VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate later than WING

* dummy gating, WD = not (WIN and HOLDB or WING)
XLA1 LP WIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fF load
XLA2 LP HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fF load
XLA3 WD WING LP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fF load
XLA4 WD WIN LA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fF load
XLA5 LA HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fF load
XLA6 WD WING VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fF load
XLB1 WDB WD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fF load
XLB2 WDB WD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fF load

* dummy follower
XFT T NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA from NBIAS
XFA F DUM T VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate, little kick back into VCTRL
XFB O VCTRL T VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XFA
XFD F F VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, keeps F high for VCTRL 1.3 V
XFM O F VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XFD
XFS DUM O VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice XFD at twice its current, so O sits at F
XFK DUM NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to XFT
XCC O DUM sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, Miller compensation for 100 fF on DUM
XCD DUM VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 102 fF, holds DUM through a window

* preset divider
* PRESET connects seven equal poly units above VCTRL and six below across the supply, so VCTRL is driven to
* about 0.45 VDD through about 8 kohm. With PRESET low both ends float and only the switches' leakage reaches
* VCTRL. Power-up needs this path, because the filter returns to VDD and the pump cannot pull VCTRL down while
* the ring is stopped.
XPI1 PRESETB PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XPI2 PRESETB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XPST PT PRESETB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.6 kohm on beside the 17 kohm above, 11 pA off at ss and 125 C
XPSB PB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.7 kohm on, half the gate charge of XPST at release
XPR1 PT PR1 VSS sky130_fd_pr__res_high_po_0p35 l=1.5 $ 2.5 kohm unit, 52 uA through thirteen at tt
XPR2 PR1 PR2 VSS sky130_fd_pr__res_high_po_0p35 l=1.5 $ unit
XPR3 PR2 PR3 VSS sky130_fd_pr__res_high_po_0p35 l=1.5 $ unit
XPR4 PR3 PR4 VSS sky130_fd_pr__res_high_po_0p35 l=1.5 $ unit
XPR5 PR4 PR5 VSS sky130_fd_pr__res_high_po_0p35 l=1.5 $ unit
XPR6 PR5 PR6 VSS sky130_fd_pr__res_high_po_0p35 l=1.5 $ unit
XPR7 PR6 VCTRL VSS sky130_fd_pr__res_high_po_0p35 l=1.5 $ unit, seventh above VCTRL
XPR8 VCTRL PR8 VSS sky130_fd_pr__res_high_po_0p35 l=1.5 $ unit
XPR9 PR8 PR9 VSS sky130_fd_pr__res_high_po_0p35 l=1.5 $ unit
XPR10 PR9 PR10 VSS sky130_fd_pr__res_high_po_0p35 l=1.5 $ unit
XPR11 PR10 PR11 VSS sky130_fd_pr__res_high_po_0p35 l=1.5 $ unit
XPR12 PR11 PR12 VSS sky130_fd_pr__res_high_po_0p35 l=1.5 $ unit
XPR13 PR12 PB VSS sky130_fd_pr__res_high_po_0p35 l=1.5 $ unit, sixth below VCTRL

* loop filter
* The bottom plates go to VDD so that their substrate capacitance does not load VCTRL.
XCF1 VCTRL VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.26 pF, four make 5.06 pF
XCF2 VCTRL VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.26 pF
XCF3 VCTRL VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.26 pF
XCF4 VCTRL VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.26 pF

* wire loads
CwUP UP VSS 1.5f $ 10 um
CwDN DN VSS 1.5f $ 10 um
CwF FORCE VSS 1.5f $ 10 um
CwR FDIR VSS 1.5f $ 10 um
CwUI UPI VSS 0.75f $ 5 um
CwDI DNI VSS 0.75f $ 5 um
CwWIN WIN VSS 2.25f $ 15 um
CwNB NBIAS VSS 6f $ 40 um
CwV VCTRL VSS 6f $ 40 um
CwD DUM VSS 4.5f $ 30 um
CwX X VSS 0.75f $ 5 um
CwY Y VSS 0.75f $ 5 um
CwA A VSS 0.75f $ 5 um
CwB B VSS 0.75f $ 5 um
CwG WING VSS 1.5f $ 10 um
CwGB WINGB VSS 1.5f $ 10 um
CwGD WINGD VSS 1.5f $ 10 um
CwWD WD VSS 1.5f $ 10 um
CwWDB WDB VSS 1.5f $ 10 um
CwBP VBP VSS 3f $ 20 um
CwBN VBN VSS 1.5f $ 10 um
CwP PRESET VSS 1.5f $ 10 um
CwPB PRESETB VSS 0.75f $ 5 um

.ends charge_pump
