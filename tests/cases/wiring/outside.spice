* a capacitor after the subcircuit
.subckt outside a b
C1 a b 1f
.ends outside
C2 a b 1f
