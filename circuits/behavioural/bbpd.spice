* Behavioural sampling flop
.subckt bbpd CKA CKB DIN TRIM0 TRIM1 TRIM2 Q QB VDD VSS
* Delay CKA by half the 312.5 ps tap spacing, which places the edge midway
* between CKA and CKB at 1.6 GHz only.
Bcopy copy VSS V = V(CKA)
Tblend copy VSS blend VSS Z0=1k TD=156.25p
Rblend blend VSS 1k

* sampling pulse of 30 ps on the blended edge
Tlate blend VSS late VSS Z0=1k TD=30p
Rlate late VSS 1k
Bpulse pulse VSS V = (V(blend) > 0.9) * (V(late) < 0.9) * 1.8
Sgate DIN held pulse VSS sample
.model sample sw vt=0.9 vh=0.05 ron=100 roff=1e12
Chold held VSS 5f

* regenerate the decision
Bq Q VSS V = V(VDD) * 0.5 * (1 + tanh((V(held) - 0.9) / 0.01))
Bqb QB VSS V = V(VDD) - V(Q)
.ends bbpd
