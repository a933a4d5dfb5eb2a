* a netlist with nothing on VDD
.subckt bare a b VDD VSS
X1 a b VSS VSS sg13_lv_nmos w=1u l=0.13u
C1 a VSS 1f
.ends bare
