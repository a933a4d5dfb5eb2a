* a value that is not a number
.subckt garbled a b
C1 a b 1f
C2 a b 1.2.3f
.ends garbled
