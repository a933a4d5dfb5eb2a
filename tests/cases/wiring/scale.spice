* senseamp-like netlist for the scaled copies
.subckt scale BL Q VDD VSS
X0 x inp tail VSS sg13_lv_nmos ad=0.19p pd=1.38u w=1u l=0.13u
X1 Q ln VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 BL inp 4.426e-16
Cw1 VSS x 5.4494e-16
Cw2 inp x 3.77944e-15
Cw3  Q   VSS  2.86221e-15
Cw4 y X 1.3397e-16
Cw5 ln Y
+ 0.5f
Cw6 VDD VSS 1f
.ends scale
