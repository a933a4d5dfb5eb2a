** Stand-in 6T cell that clearly flips on a read: access devices far stronger than the pull-downs
.subckt bitcell BL BLB WL VDD VSS
XMPULLDOWN_L Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPULLUP_L Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMACCESS_L BL WL Q VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XMPULLDOWN_R QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPULLUP_R QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMACCESS_R BLB WL QB VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
.ends
