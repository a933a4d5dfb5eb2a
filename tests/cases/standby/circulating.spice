* 10 uA from VDD through 1 kOhm and 10 mV back into BL, none of it to VSS
.subckt senseamp BL BLB SAE Q QB VDD VSS
Rloop VDD loop 1k
Vloop BL loop 10m
RQ Q VSS 1k
RQB QB VSS 1k
.ends
