* 20 fF from BL and 10 fF from BLB to VSS, each behind 5 kOhm, 100 ps and 50 ps
.subckt senseamp BL BLB SAE Q QB VDD VSS
Rbl BL INP 5k
Cbl INP VSS 20f
Rblb BLB INN 5k
Cblb INN VSS 10f
RQ Q VSS 1k
RQB QB VSS 1k
.ends
