* Behavioural sampling flop
.subckt bbpd CKA CKB DIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 Q QB VDD VSS
* blend node, restored while CKA is low and discharged by one leg for each high clock
Bblend blend VSS I = ((V(CKA) > 0.9) + (V(CKB) > 0.9)) * V(blend) / 100k - (V(CKA) < 0.9) * (V(VDD) - V(blend)) / 2k
Cblend blend VSS 15f

* replica node, both legs on DIN
Breplica replica VSS I = 2 * (V(DIN) > 0.9) * V(replica) / 100k - (V(DIN) < 0.9) * (V(VDD) - V(replica)) / 2k
Creplica replica VSS 15f

* decide 30 ps after the CKB edge, when a tie has been broken by the blend's decay
Bcopy copy VSS V = V(CKB)
Tlate copy VSS late VSS Z0=1k TD=30p
Rlate late VSS 1k
Tlater late VSS later VSS Z0=1k TD=20p
Rlater later VSS 1k
Bpulse pulse VSS V = (V(late) > 0.9) * (V(later) < 0.9) * 1.8
Bsign sign VSS V = V(replica) < V(blend) ? 1.8 : 0
Sgate sign held pulse VSS sample
.model sample sw vt=0.9 vh=0.05 ron=100 roff=1e12
Chold held VSS 5f

* regenerate the decision
Bq Q VSS V = V(VDD) * 0.5 * (1 + tanh((V(held) - 0.9) / 0.01))
Bqb QB VSS V = V(VDD) - V(Q)
.ends bbpd
