* senseamp standby bench: current from the supply and both bitlines, all at vdd, with enable low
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
* Every source held at vdd counts, since the hold capacitors leak from the
* bitlines to VSS. Current that passes from one of them to another cancels.
let current_na = -1e9*(i(VDD) + i(Vbl) + i(Vblb))
echo "current_na = $&current_na"
.endc
.end
