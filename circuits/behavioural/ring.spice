* Behavioural ring
.subckt ring INJ VCM INJ_EN BAND0 BAND1 BAND2 VCTRL NBIAS S1P S1N S2P S2N S3P S3N S4P S4N VBN VDD VSS
* replica bias node, unused by the behavioural stages
Rvbn VBN VSS 1meg
.param cunit = 3f
.param cnode = 30f
* injection switch
Binjg INJG VSS V = V(INJ_EN) > 0.9 ? V(INJ) : V(VCM)
* load conductance follows the load overdrive
Bgl gl VSS V = max(2e-4 * (V(VDD) - V(VCTRL) - 0.45), 1e-6)
Bit itail VSS V = V(gl) * (V(VDD) - V(VCTRL))
* stage 1 tail carries the injection
Bi1 itail1 VSS V = V(itail) * (1 + 1.2 * (V(INJG) - V(VCM)))
Xs1 S4N S4P S1P S1N itail1 gl BAND0 BAND1 BAND2 VDD VSS stage cnode={cnode} cunit={cunit}
Xs2 S1P S1N S2P S2N itail gl BAND0 BAND1 BAND2 VDD VSS stage cnode={cnode} cunit={cunit}
Xs3 S2P S2N S3P S3N itail gl BAND0 BAND1 BAND2 VDD VSS stage cnode={cnode} cunit={cunit}
Xs4 S3P S3N S4P S4N itail gl BAND0 BAND1 BAND2 VDD VSS stage cnode={cnode} cunit={cunit}
.ends ring

.subckt stage INP INN OUTP OUTN ITAIL GL BAND0 BAND1 BAND2 VDD VSS cnode=60f cunit=6f
* OUTP follows INP, so each stage adds its delay without an inversion
Bsp OUTP VSS I = V(ITAIL) * 0.5 * (1 - tanh((V(INP) - V(INN)) / 0.1)) - V(GL) * (V(VDD) - V(OUTP))
Bsn OUTN VSS I = V(ITAIL) * 0.5 * (1 + tanh((V(INP) - V(INN)) / 0.1)) - V(GL) * (V(VDD) - V(OUTN))
Cp OUTP VSS {cnode}
Cn OUTN VSS {cnode}
* band bank, 1, 2 and 4 units on each side
Cp0 OUTP p0 {cunit}
Cp1 OUTP p1 {2 * cunit}
Cp2 OUTP p2 {4 * cunit}
Cn0 OUTN n0 {cunit}
Cn1 OUTN n1 {2 * cunit}
Cn2 OUTN n2 {4 * cunit}
Sp0 p0 VSS BAND0 VSS bank
Sp1 p1 VSS BAND1 VSS bank
Sp2 p2 VSS BAND2 VSS bank
Sn0 n0 VSS BAND0 VSS bank
Sn1 n1 VSS BAND1 VSS bank
Sn2 n2 VSS BAND2 VSS bank
.model bank sw vt=0.9 vh=0.05 ron=200 roff=1e9
.ends stage
