* stand-in: the outputs never leave ground, so no delay can be measured
.subckt senseamp bl blb sae q qb vdd vss
Rq q vss 1k
Rqb qb vss 1k
.ends
