* 1.2 GOhm from VDD to VSS, 1.0 nA at 1.2 V
.subckt senseamp BL BLB SAE Q QB VDD VSS
Rleak VDD VSS 1.2G
RQ Q VSS 1k
RQB QB VSS 1k
.ends
