* CML input receiver

.subckt cml_rx INP INN IBIAS OUTP OUTN VCM NBIAS VDD VSS

* termination and return path
XRT1 INP TERM sky130_fd_pr__res_generic_po w=4 l=4              $ 1 square of 48 ohm/sq, 4 um wide for pad current
XRT2 INN TERM sky130_fd_pr__res_generic_po w=4 l=4              $ 1 square of 48 ohm/sq, 4 um wide for pad current
XCT TERM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20               $ 0.8 pF, about 120 ohm common-mode return at 1.6 GHz
XRTU VDD TERM VSS sky130_fd_pr__res_xhigh_po_0p35 l=27          $ 200 kohm, holds an undriven pad near mid-rail for 8 uW
XRTD TERM VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=27          $ 200 kohm, lower half of the mid-rail divider
CwTERM TERM VSS 3f                                              $ 20 um centre tap route
CwINP INP VSS 3f                                                $ 20 um pad route
CwINN INN VSS 3f                                                $ 20 um pad route

* AC coupling
* A weak pull-up on the INN side raises GN by 10 to 15 mV. The undriven receiver then rests OUTP low
* in every mismatch sample, so the presence divider cannot run from the receiver's own noise.
XCCP INP GP sky130_fd_pr__cap_mim_m3_1 w=14 l=14                $ 0.4 pF, ten times the pair input load
XCCN INN GN sky130_fd_pr__cap_mim_m3_1 w=14 l=14                $ 0.4 pF, ten times the pair input load
XRBP GP VCM VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.5          $ 100 kohm, coupling corner near 4 MHz
XRBN GN VCM VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.5          $ 100 kohm, coupling corner near 4 MHz
XROS VDD GN VSS sky130_fd_pr__res_xhigh_po_0p35 l=505 $ 37 times XRBN, 11 to 15 mV on GN over the corners from the load drop
CwGP GP VSS 1.5f                                                $ 10 um route
CwGN GN VSS 1.5f                                                $ 10 um route

* input gain stage
XM1 AN GP TA VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 4 uA/um, near weak inversion for gm/Id
XM2 AP GN TA VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 4 uA/um, near weak inversion for gm/Id
XM3 TA NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 diode units, 100 uA tail
XR1 VDD AN VSS sky130_fd_pr__res_high_po_0p69 l=9.5             $ 5 kohm, 0.5 V full differential swing
XR2 VDD AP VSS sky130_fd_pr__res_high_po_0p69 l=9.5             $ 5 kohm, 0.5 V full differential swing
CwTA TA VSS 0.75f                                               $ 5 um route
CwAP AP VSS 1.5f                                                $ 10 um route
CwAN AN VSS 1.5f                                                $ 10 um route

* second gain stage
XM4 BN AP TB VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ small, so the first stage sees little load
XM5 BP AN TB VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ small, so the first stage sees little load
XM6 TB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 diode units, 60 uA tail
XR3 VDD BN VSS sky130_fd_pr__res_high_po_0p69 l=16.6            $ 8.3 kohm, 0.5 V full differential swing
XR4 VDD BP VSS sky130_fd_pr__res_high_po_0p69 l=16.6            $ 8.3 kohm, 0.5 V full differential swing
CwTB TB VSS 0.75f                                               $ 5 um route
CwBP BP VSS 1.5f                                                $ 10 um route
CwBN BN VSS 1.5f                                                $ 10 um route

* output limiting stage
XM7 OUTN BP TC VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for a narrow steering window
XM8 OUTP BN TC VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for a narrow steering window
XM9 TC NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 diode units, 120 uA tail
XR5 VDD OUTN VSS sky130_fd_pr__res_high_po_0p69 l=16.6          $ 8.3 kohm, 0.5 V drop at 60 uA
XR6 VDD OUTP VSS sky130_fd_pr__res_high_po_0p69 l=16.6          $ 8.3 kohm, 0.5 V drop at 60 uA
XCNP BP OUTP sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25           $ 3.9 fF, equal to the overlap Cgd of XM7
XCNN BN OUTN sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25           $ 3.9 fF, equal to the overlap Cgd of XM8
CwTC TC VSS 0.75f                                               $ 5 um route
CwOUTP OUTP VSS 3f                                              $ 20 um route to the cell edge
CwOUTN OUTN VSS 3f                                              $ 20 um route to the cell edge

* output common-mode replica
XRMP OUTP VCM VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.5        $ 100 kohm, light load beside the 8.3 kohm load
XRMN OUTN VCM VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.5        $ 100 kohm, light load beside the 8.3 kohm load
XCV VCM VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31                $ 2 pF, absorbs injector switch charge
CwVCM VCM VSS 4.5f                                              $ 30 um route

* bias reference
XM10 IBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode, 20 uA
XRNB IBIAS NBIAS VSS sky130_fd_pr__res_high_po_0p69 l=9.5        $ 5 kohm, keeps the diode loop free of peaking with 100 fF on IBIAS
XCNB NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22             $ 1 pF, holds NBIAS against tail kickback
CwNB NBIAS VSS 3f                                               $ 20 um route

.ends cml_rx
