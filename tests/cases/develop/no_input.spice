* stand-in: no node inp or inn, so the input split cannot be probed
.subckt senseamp bl blb sae q qb vdd vss
Cinl bl vss 10f
Cinr blb vss 10f
* the outputs follow SAE 401 ps late through an unloaded line
T1 sae vss late vss z0=1e9 td=401p
Rlate late vss 1e9
Eq q vss late vss 1
Eqb qb vss late vss 1
.ends
