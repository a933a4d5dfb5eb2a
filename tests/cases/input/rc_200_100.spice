* 10 fF behind 20 kOhm on BL and behind 10 kOhm on BLB, 200 ps and 100 ps
.subckt senseamp BL BLB SAE Q QB VDD VSS
Rbl BL INP 20k
Cbl INP VSS 10f
Rblb BLB INN 10k
Cblb INN VSS 10f
RQ Q VSS 1k
RQB QB VSS 1k
.ends
