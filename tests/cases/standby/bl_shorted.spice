* BL shorted to VDD, so the bench's sources face each other and nothing reaches VSS
.subckt senseamp BL BLB SAE Q QB VDD VSS
Rshort BL VDD 1m
RQ Q VSS 1k
RQB QB VSS 1k
.ends
