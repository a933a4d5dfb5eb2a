** Stand-in 6T cell with no .ends
.subckt bitcell BL BLB WL VDD VSS
*.PININFO BL:B BLB:B WL:I VDD:B VSS:B
XMPULLDOWN_L Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPULLUP_L Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMACCESS_L BL WL Q VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XMPULLDOWN_R QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPULLUP_R QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMACCESS_R BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
