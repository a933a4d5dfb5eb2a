* a negative capacitance
.subckt negative a b
C1 a b -1f
.ends negative
