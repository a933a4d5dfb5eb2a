* senseamp input bench: capacitance and time constant that each bitline sees with enable low
* One bitline is driven, by an AC source or a small step down, while the other
* is held at vdd. side=1 drives BL and side=-1 drives BLB.
.param vdd=1.2 side=1 drop=20m
.param tstep=500p tedge=1p

* SUPPLY
VDD vdd 0 {vdd}
VSS vss 0 0

* BITLINES AND ENABLE
Vbl bl 0 DC {vdd} AC {max(side, 0)} PWL(0 {vdd} {tstep} {vdd} {tstep + tedge} {vdd - max(side, 0)*drop})
Vblb blb 0 DC {vdd} AC {max(-side, 0)} PWL(0 {vdd} {tstep} {vdd} {tstep + tedge} {vdd - max(-side, 0)*drop})
Vsae sae 0 0

* DEVICE
Xdut bl blb sae q qb vdd vss senseamp
Cq q 0 5f
Cqb qb 0 5f

.control
set num_threads=1
* times as in the parameters above: just before the step at 500 ps, and at the
* end, which is 7 time constants after the step for a time constant of 500 ps
let tbefore = 500p - 10p
let tend = 4n
let tone = 1meg
foreach side 1 -1
  alterparam side=$side
  reset
  * CAPACITANCE
  * The driving source's current is -j 2 pi f C for 1 V of drive.
  ac lin 1 $&tone $&tone
  if $side gt 0
    let cin_ff = -1e15*imag(i(Vbl))/(2*pi*tone)
  else
    let cin_ff = -1e15*imag(i(Vblb))/(2*pi*tone)
  end
  echo "cin_ff = $&cin_ff"
  * TIME CONSTANT
  * From the bitline's halfway point on the step to 63.2% of the gate's change
  tran 1p 4n 0 1p
  if $side gt 0
    meas tran before find v(bl) at=$&tbefore
    meas tran after find v(bl) at=$&tend
    meas tran gatebefore find v(xdut.inp) at=$&tbefore
    meas tran gateafter find v(xdut.inp) at=$&tend
    let half = (before + after)/2
    let level = gatebefore + 0.632*(gateafter - gatebefore)
    meas tran tau trig v(bl) val=$&half fall=1 targ v(xdut.inp) val=$&level fall=1
  else
    meas tran before find v(blb) at=$&tbefore
    meas tran after find v(blb) at=$&tend
    meas tran gatebefore find v(xdut.inn) at=$&tbefore
    meas tran gateafter find v(xdut.inn) at=$&tend
    let half = (before + after)/2
    let level = gatebefore + 0.632*(gateafter - gatebefore)
    meas tran tau trig v(blb) val=$&half fall=1 targ v(xdut.inn) val=$&level fall=1
  end
  let tau_ps = 1e12*tau
  echo "tau_ps = $&tau_ps"
end
.endc
.end
