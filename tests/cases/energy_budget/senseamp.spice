* stand-in: 100 fF charged from VDD through a pmos while SAE is low and
* discharged to VSS through an nmos while SAE is high, once a cycle. The
* outputs follow SAE through resistors, so that the bench's delays resolve.
.subckt senseamp bl blb sae q qb vdd vss
XMPCHARGE node sae vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNDISCHARGE node sae vss vss sg13_lv_nmos w=1u l=0.13u
Cload node vss 100f
Rq sae q 1k
Rqb sae qb 1k
.ends
