* senseamp standby bench: supply current with enable low and bitlines at vdd
.param vdd=1.2

* SUPPLY
VDD vdd 0 {vdd}
VSS vss 0 0

* BITLINES AND ENABLE
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vsae sae 0 0

* DEVICE
Xdut bl blb sae q qb vdd vss senseamp
Cq q 0 5f
Cqb qb 0 5f

.control
set num_threads=1
op
let current_na = -1e9*i(VDD)
echo "current_na = $&current_na"
.endc
.end
