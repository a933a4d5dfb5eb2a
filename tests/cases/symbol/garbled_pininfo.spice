** a *.PININFO entry without its direction
.subckt senseamp BL BLB SAE Q QB VDD VSS
*.PININFO BL:I BLB:I SAE Q:O QB:O VDD:B VSS:B
.ends
