* a capacitor whose value is no number
.subckt garbled a b VDD VSS
C1 a VDD 1.2.3f
.ends garbled
