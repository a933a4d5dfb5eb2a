* 118 MOhm from VDD to VSS, 10.17 nA at 1.2 V, just past the 10 nA limit
.subckt senseamp BL BLB SAE Q QB VDD VSS
Rleak VDD VSS 118Meg
RQ Q VSS 1k
RQB QB VSS 1k
.ends
