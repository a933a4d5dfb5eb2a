* 10 fF behind 10 kOhm on BL and behind 20 kOhm on BLB, 100 ps and 200 ps
.subckt senseamp BL BLB SAE Q QB VDD VSS
Rbl BL INP 10k
Cbl INP VSS 10f
Rblb BLB INN 20k
Cblb INN VSS 10f
RQ Q VSS 1k
RQB QB VSS 1k
.ends
