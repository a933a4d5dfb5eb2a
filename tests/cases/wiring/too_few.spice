* a capacitor with a node missing
.subckt few a b
C1 a b 1f
C2 a 1f
.ends few
