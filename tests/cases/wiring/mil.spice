* mil, which SPICE reads as 25.4 um
.subckt mil a b
C1 a b 1mil
.ends mil
