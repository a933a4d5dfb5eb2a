** the sense amplifier's ports without the *.PININFO line that xschem writes
.subckt senseamp BL BLB SAE Q QB VDD VSS
.ends
