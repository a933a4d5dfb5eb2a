* a subcircuit that is never closed
.subckt open a b
C1 a b 1f
