* Q always high, QB always low
.subckt senseamp BL BLB SAE Q QB VDD VSS
RQ Q VDD 1k
RQB QB VSS 1k
.ends
