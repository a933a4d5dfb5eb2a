* a capacitor with both ends on one net, in two spellings
.subckt same A
C1 a b 2f
C2 A a 1f
C3 b b 0.5f
.ends same
