* a device with three nodes before its model
.subckt garbled a b VDD VSS
X1 a b VDD sg13_lv_pmos w=1u l=0.13u
.ends garbled
