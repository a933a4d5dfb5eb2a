* 10 fF from BL and 20 fF from BLB to VSS, each behind 5 kOhm, 50 ps and 100 ps
.subckt senseamp BL BLB SAE Q QB VDD VSS
Rbl BL INP 5k
Cbl INP VSS 10f
Rblb BLB INN 5k
Cblb INN VSS 20f
RQ Q VSS 1k
RQB QB VSS 1k
.ends
