* stand-in: 42 fF on SAE and 100 MOhm across the supply, just past the 60 fJ energy limit
.subckt senseamp bl blb sae q qb vdd vss
Rload vdd vss 100meg
Csae sae vss 42f
* the outputs follow SAE 401 ps late through an unloaded line
T1 sae vss late vss z0=1e9 td=401p
Rlate late vss 1e9
Eq q vss late vss 1
Eqb qb vss late vss 1
.ends
