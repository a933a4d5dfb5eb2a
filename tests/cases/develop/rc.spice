* stand-in: 1 kOhm isolation and 10 fF input node on each side
.subckt senseamp bl blb sae q qb vdd vss
Risol bl inp 1k
Risor blb inn 1k
Cinl inp vss 10f
Cinr inn vss 10f
* the outputs follow SAE 401 ps late through an unloaded line
T1 sae vss late vss z0=1e9 td=401p
Rlate late vss 1e9
Eq q vss late vss 1
Eqb qb vss late vss 1
.ends
