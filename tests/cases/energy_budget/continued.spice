* a device and a capacitor on VDD written over continuation lines
.subckt continued a b VDD VSS
X1 a b VDD
* a comment inside the device's lines
+ VDD sg13_lv_pmos
+ w=1u l=0.13u
C1 a
+ VDD 2f
C2 a VSS 1f
.ends continued
