* a suffix that is no capacitance scale
.subckt unknown a b
C1 a b 1f
C2 b c 3k
.ends unknown
