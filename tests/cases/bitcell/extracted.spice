* bitcell in the form of an extracted netlist: devices renamed, the left
* pull-down in two pieces, sources and drains swapped, the storage nodes
* under other names and QB in two pieces joined by a resistor
.subckt bitcell BL BLB WL VDD VSS
X0 VSS n2 n1 VSS sg13_lv_nmos ad=28.5f pd=0.68u as=28.5f ps=0.68u w=0.15u l=0.13u pre_layout=0
X1 n1 n2 VSS VSS sg13_lv_nmos ad=28.5f pd=0.68u as=28.5f ps=0.68u w=0.15u l=0.13u pre_layout=0
X2 n2 n1 VSS VSS sg13_lv_nmos ad=57f pd=0.98u as=57f ps=0.98u w=0.30u
+ l=0.13u pre_layout=0
X3 VDD n2 n1 VDD sg13_lv_pmos ad=28.5f pd=0.68u as=28.5f ps=0.68u w=0.15u l=0.13u pre_layout=0
X4 n2__1 n1 VDD VDD sg13_lv_pmos ad=28.5f pd=0.68u as=28.5f ps=0.68u w=0.15u l=0.13u pre_layout=0
X5 n1 WL BL VSS sg13_lv_nmos ad=38f pd=0.78u as=38f ps=0.78u w=0.20u l=0.13u pre_layout=0
X6 BLB WL n2 VSS sg13_lv_nmos ad=38f pd=0.78u as=38f ps=0.78u w=0.20u l=0.13u pre_layout=0
R0 n2 n2__1 12.5
C0 n1 VSS 0.21f
C1 n2 VSS 0.21f
C2 n1 n2 0.05f
C3 BL n1 0.02f
.ends
