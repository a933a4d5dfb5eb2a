* stand-in: both outputs rise 401 ps after SAE, just past the 400 ps delay limit
.subckt senseamp bl blb sae q qb vdd vss
* the outputs follow SAE 401 ps late through an unloaded line
T1 sae vss late vss z0=1e9 td=401p
Rlate late vss 1e9
Eq q vss late vss 1
Eqb qb vss late vss 1
.ends
