* 10 fF on each bitline and no inner gate nodes for the bench to probe
.subckt senseamp BL BLB SAE Q QB VDD VSS
Cbl BL VSS 10f
Cblb BLB VSS 10f
RQ Q VSS 1k
RQB QB VSS 1k
.ends
