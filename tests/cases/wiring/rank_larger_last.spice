* ranking: the larger pair and net appear last and sort last by name
.subckt rank a b y z
C1 a b 1f
C2 b z 0.5f
C3 y z 3f
.ends rank
