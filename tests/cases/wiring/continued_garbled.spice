* a garbled value on the continuation of a capacitor
.subckt continued a b
C1 a b 1f
C2 a
+ b 2ff.
.ends continued
