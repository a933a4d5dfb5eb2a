* ranking: the larger pair and net appear first and sort last by name
.subckt rank a b y z
C1 y z 3f
C2 b z 0.5f
C3 a b 1f
.ends rank
