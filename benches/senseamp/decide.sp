* senseamp decide bench: delay, energy and kickback for each input sense
.param vdd=1.2 split=0.05
.param ten=1n tedge=50p thigh=1.5n
.param tfall='ten + thigh - tedge/2'

* SUPPLY
VDD vdd 0 {vdd}
VSS vss 0 0

* BITLINES
* Each bitline is precharged by a bench switch and released 100 ps before
* enable. One line stays at vdd and the other sits split below it, as in a read.
Vpbl pbl 0 {vdd - max(-split, 0)}
Vpblb pblb 0 {vdd - max(split, 0)}
Vpre pre 0 PWL(0 {vdd} {ten - 100p - tedge} {vdd} {ten - 100p} 0)
Sbl bl pbl pre 0 precharge
Sblb blb pblb pre 0 precharge
.model precharge sw vt=0.5 vh=0.05 ron=50 roff=1e13
Cbl bl 0 20f
Cblb blb 0 20f

* ENABLE
Vsae sae 0 PWL(0 0 {ten - tedge/2} 0 {ten + tedge/2} {vdd} {tfall} {vdd} {tfall + tedge} 0)

* DEVICE
Xdut bl blb sae q qb vdd vss senseamp
Cq q 0 5f
Cqb qb 0 5f

.control
set num_threads=1
* times as in the parameters above: tstart before enable moves, tfall where it starts to fall
let tstart = 1n - 25p - 5p
let tfall = 1n + 1.5n - 25p
let tend = tfall + 50p + 1n
foreach sense 1 -1
  alterparam split=$sense*0.05
  reset
  tran 1p 4n
  meas tran vsupply find v(vdd) at=$&tstart
  let vhalf = vsupply/2
  meas tran bl0 find v(bl) at=$&tstart
  meas tran blb0 find v(blb) at=$&tstart
  meas tran blmax max v(bl) from=$&tstart to=$&tfall
  meas tran blmin min v(bl) from=$&tstart to=$&tfall
  meas tran blbmax max v(blb) from=$&tstart to=$&tfall
  meas tran blbmin min v(blb) from=$&tstart to=$&tfall
  if $sense gt 0
    meas tran delay trig v(sae) val=$&vhalf rise=1 targ v(q) val=$&vhalf rise=1
  else
    meas tran delay trig v(sae) val=$&vhalf rise=1 targ v(qb) val=$&vhalf rise=1
  end
  meas tran qsupply integ i(VDD) from=$&tstart to=$&tend
  meas tran qenable integ i(Vsae) from=$&tstart to=$&tfall
  let delay_ps = delay*1e12
  let energy_fj = -1e15*vsupply*(qsupply + qenable)
  let kickback_mv = 1e3*max(max(blmax - bl0, bl0 - blmin), max(blbmax - blb0, blb0 - blbmin))
  echo "delay_ps = $&delay_ps"
  echo "energy_fj = $&energy_fj"
  echo "kickback_mv = $&kickback_mv"
end
.endc
.end
