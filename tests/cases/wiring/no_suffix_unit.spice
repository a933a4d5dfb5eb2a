* letters after a value that are no scale suffix
.subckt unit a b
C1 a b 1f
C2 b c 2e-15x
.ends unit
