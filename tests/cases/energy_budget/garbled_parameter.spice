* a device parameter that is no NAME=VALUE
.subckt garbled a b VDD VSS
X1 a b VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 a b VSS VSS sg13_lv_nmos w=1u l
.ends garbled
