* every scale suffix, in both cases, with and without a unit after it
.subckt suffixes n1
C1 n1 n2 4.426e-16
C2 n1 n3 0.44f
C3 n1 n4 440a
C4 n1 n5 1.2fF
C5 n1 n6 0.002P
C6 n1 n7 3e-6N
C7 n1 n8 4e-9u
C8 n1 n9 5e-12M
C9 n1 n10 6e-21Meg
C10 n1 n11 7e-21megF
C11 n1 n12 .5F
C12 n1 n13 800AF
C13 n1 n14 2e-3pF
C14 n2 n3 1.e-15
.ends suffixes
