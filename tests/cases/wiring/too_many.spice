* a capacitor with a multiplier
.subckt many a b
C1 a b 1f
C2 a b 1f m=2
.ends many
