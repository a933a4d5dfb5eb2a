** input pair, tail and one latch pmos, as the schematic writes them
.subckt pair BL BLB SAE VDD VSS
XMNIN_L X INP TAIL VSS sg13_lv_nmos w=4.00u l=0.13u ng=2 m=1
XMNIN_R Y INN TAIL VSS sg13_lv_nmos w=4.00u l=0.13u ng=2 m=1
XMPLAT_L X Y VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMNTAIL TAIL SAE VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=2 m=1
.ends
