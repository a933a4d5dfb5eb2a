** the sense amplifier's ports without VSS, which its layout labels
.subckt senseamp BL BLB SAE Q QB VDD
*.PININFO BL:I BLB:I SAE:I Q:O QB:O VDD:B
.ends
