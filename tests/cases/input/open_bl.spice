* BL goes nowhere, so it sees no capacitance and its gate never moves
.subckt senseamp BL BLB SAE Q QB VDD VSS
Cbl INP VSS 10f
Rbl INP VSS 1k
Rblb BLB INN 10k
Cblb INN VSS 10f
RQ Q VSS 1k
RQB QB VSS 1k
.ends
