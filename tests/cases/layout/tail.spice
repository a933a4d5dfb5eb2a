** one tail device, continued over two lines
.subckt senseamp BL BLB SAE Q QB VDD VSS
XMNTAIL TAIL SAE VSS VSS sg13_lv_nmos
+ w=2.00u l=0.13u ng=2 m=1
.ends
