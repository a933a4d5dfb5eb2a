* stand-in: SAE couples 0.2 fF into BL and 0.35 fF into BLB
.subckt senseamp bl blb sae q qb vdd vss
Ckickbl sae bl 0.2f
Ckickblb sae blb 0.35f
* the outputs follow SAE 401 ps late through an unloaded line
T1 sae vss late vss z0=1e9 td=401p
Rlate late vss 1e9
Eq q vss late vss 1
Eqb qb vss late vss 1
.ends
