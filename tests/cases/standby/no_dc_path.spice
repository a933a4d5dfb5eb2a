* A current source into a node that only a capacitor holds, so the op has no solution
.subckt senseamp BL BLB SAE Q QB VDD VSS
Ifeed VDD stranded 1n
Cstranded stranded VSS 1f
RQ Q VSS 1k
RQB QB VSS 1k
.ends
