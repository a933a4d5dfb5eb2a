* devices and no capacitor
.subckt bare a b
X1 a b a 0 sg13_lv_nmos w=1u l=0.13u
R1 a b 1k
.ends bare
