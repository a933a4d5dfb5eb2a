* a value given as a parameter
.subckt parameter a b
C1 a b 1f
C2 a b {cwire}
.ends parameter
