** the sense amplifier's ports and a port EN that its layout does not label
.subckt senseamp BL BLB SAE EN Q QB VDD VSS
*.PININFO BL:I BLB:I SAE:I EN:I Q:O QB:O VDD:B VSS:B
.ends
