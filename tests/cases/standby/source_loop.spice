* BL tied to VDD by a 0 V source, which closes a loop of ideal sources with the bench's own
.subckt senseamp BL BLB SAE Q QB VDD VSS
Vtie BL VDD 0
RQ Q VSS 1k
RQB QB VSS 1k
.ends
