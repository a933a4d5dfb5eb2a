* bitcell with a line that is no device
.subckt bitcell BL BLB WL VDD VSS
X0 VDD q qb VDD sg13_lv_pmos w=0.15u l=0.13u
R1 q qb 1k
.ends bitcell
