* extracted core, capacitance only
.subckt lna_core VDD VSS
Rfloat0 net_1 0 1e15
Rfloat1 net_2 0 1e15
C0 VDD VSS 1f
.ends
