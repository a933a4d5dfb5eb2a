* a capacitor after .ends
.subckt garbled a b VDD VSS
C1 a VDD 1f
.ends garbled
C2 b VDD 1f
