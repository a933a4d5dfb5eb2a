* continuation lines on a device and on a capacitor
.subckt continued a b
X1 a b c 0 sg13_lv_nmos
+ w=1u l=0.13u
C1 a
* a comment inside the capacitor's lines
+ b 2f
C2 b c
+ 0.5f
+
.ends continued
