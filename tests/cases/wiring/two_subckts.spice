* two subcircuits
.subckt one a b
C1 a b 1f
.ends one
.subckt two a b
C1 a b 1f
.ends two
