* extracted core with wire resistance
.subckt lna_core VDD VSS
Rw0 VDD VDD__1 0.5
Rw1 VSS VSS__1 0.3
Rw2 VDD__1 VDD__2 1.2
Rfloat0 net_1 0 1e15
Rfloat1 net_2 0 1e15
C0 VDD VSS 1f
.ends
