* a voltage source, which the probes cannot read
.subckt garbled a b VDD VSS
V1 a VDD 0.1
.ends garbled
