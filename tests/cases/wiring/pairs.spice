* pairs: both orders of a pair, ports in capitals and inner nets in lowercase
.subckt pairs A B C
X1 a b c 0 sg13_lv_nmos w=1u l=0.13u
C1 a b 1f
C2 B A 2f
C3 a c 0.5f
C4 c b 0.25f
C5 b C 0.125f
.ends pairs
