+ C1 a b 1f
.subckt first a b
C1 a b 1f
.ends first
