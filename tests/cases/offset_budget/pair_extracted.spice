* pair, extracted by Magic
.subckt pair BL BLB SAE VDD VSS
X0 tail inp x VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 y inn tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 x inp tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 tail inn y VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 VDD y x VDD sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X5 tail tail tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0
X6 VSS SAE tail VSS sg13_lv_nmos ad=85.5f pd=0.83u as=0.153p ps=1.58u w=0.45u l=0.13u pre_layout=0
X7 tail SAE VSS VSS sg13_lv_nmos ad=0.153p pd=1.58u as=85.5f ps=0.83u w=0.45u l=0.13u pre_layout=0
C0 inp x 1.2f
C1 x VSS 0.8f
C2 inn y 1.2f
C3 y VSS 0.8f
.ends pair
