* 1.0 nA from VDD, 2.0 nA from BL and 3.0 nA from BLB to VSS, 6.0 nA in all at 1.2 V
.subckt senseamp BL BLB SAE Q QB VDD VSS
Rsupply VDD VSS 1.2G
Rbl BL VSS 600Meg
Rblb BLB VSS 400Meg
RQ Q VSS 1k
RQB QB VSS 1k
.ends
