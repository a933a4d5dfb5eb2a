* senseamp decide bench: delay, energy and kickback of two decisions of opposite data
.param vdd=1.2 split=0.05
* tlow, the SAE-low time after a read, lies below the datasheet's minimum at
* ss_cold, so the second decision there carries some memory of the first
.param tedge=50p thigh=1.5n tlow=1.1n
.param ten='200p + 2*tedge'
.param tfall='ten + thigh'
.param tnext='tfall + tlow'
.param tend='tnext + thigh + tlow'

* SUPPLY
VDD vdd 0 {vdd}
VSS vss 0 0

* BITLINES
* Each bitline is precharged by a bench switch, released 100 ps before each
* enable edge and closed again once enable is low. One line stays at vdd and
* the other sits split below it, as in a read. The first decision reads the
* opposite data of the second, and the sources change while precharge is on.
Vpbl pbl 0 PWL(0 {vdd - max(split, 0)} {tfall + tedge} {vdd - max(split, 0)} {tfall + tedge + 10p} {vdd - max(-split, 0)})
Vpblb pblb 0 PWL(0 {vdd - max(-split, 0)} {tfall + tedge} {vdd - max(-split, 0)} {tfall + tedge + 10p} {vdd - max(split, 0)})
Vpre pre 0 PWL(0 {vdd} {ten - 100p - tedge} {vdd} {ten - 100p} 0
+ {tfall + tedge/2} 0 {tfall + 3*tedge/2} {vdd}
+ {tnext - 100p - tedge} {vdd} {tnext - 100p} 0
+ {tnext + thigh + tedge/2} 0 {tnext + thigh + 3*tedge/2} {vdd})
Sbl bl pbl pre 0 precharge
Sblb blb pblb pre 0 precharge
.model precharge sw vt=0.5 vh=0.05 ron=50 roff=1e13
Cbl bl 0 20f
Cblb blb 0 20f

* ENABLE
* Edges are centred on ten, tfall and tnext, so the SAE-low time tlow runs
* between the crossings of vdd/2.
Vsae sae 0 PWL(0 0 {ten - tedge/2} 0 {ten + tedge/2} {vdd} {tfall - tedge/2} {vdd} {tfall + tedge/2} 0
+ {tnext - tedge/2} 0 {tnext + tedge/2} {vdd} {tnext + thigh - tedge/2} {vdd} {tnext + thigh + tedge/2} 0)

* DEVICE
Xdut bl blb sae q qb vdd vss senseamp
Cq q 0 5f
Cqb qb 0 5f

* TIMES
* The control section reads the timing parameters from these nodes, so a
* sweep of tedge, thigh or tlow moves its windows too.
Vten pten 0 {ten}
Vtnext ptnext 0 {tnext}
Vthigh pthigh 0 {thigh}
Vtlow ptlow 0 {tlow}
Vtedge ptedge 0 {tedge}
Vtend ptend 0 {tend}

.control
set num_threads=1
* Delay and kickback are printed for both decisions, the first from the DC
* point as after a long idle, the second in a read train. Energy is that of
* the second decision's whole cycle, from its enable edge to the next.
foreach sense 1 -1
  alterparam split=$sense*0.05
  reset
  op
  * a stop time on the 1 ps grid can end in 'timestep too small' at the
  * stop time itself, so it sits half a step off the grid
  let tstop = v(ptend) + 10.5p
  set tstop = "$&tstop"
  tran 1p $tstop
  let ten = v(pten)[0]
  let tnext = v(ptnext)[0]
  let thigh = v(pthigh)[0]
  let tlow = v(ptlow)[0]
  let tedge = v(ptedge)[0]
  * each window starts just before its enable edge moves
  let tfirst = ten - tedge/2 - 5p
  let tdropfirst = ten + thigh - tedge/2
  let tstart = tnext - tedge/2 - 5p
  let tdrop = tnext + thigh - tedge/2
  let tcycle = tstart + thigh + tlow
  meas tran vsupply find v(vdd) at=$&tstart
  let vhalf = vsupply/2
  * KICKBACK
  meas tran bl0 find v(bl) at=$&tfirst
  meas tran blb0 find v(blb) at=$&tfirst
  meas tran blmax max v(bl) from=$&tfirst to=$&tdropfirst
  meas tran blmin min v(bl) from=$&tfirst to=$&tdropfirst
  meas tran blbmax max v(blb) from=$&tfirst to=$&tdropfirst
  meas tran blbmin min v(blb) from=$&tfirst to=$&tdropfirst
  let kickfirst = 1e3*max(max(blmax - bl0, bl0 - blmin), max(blbmax - blb0, blb0 - blbmin))
  meas tran bl0 find v(bl) at=$&tstart
  meas tran blb0 find v(blb) at=$&tstart
  meas tran blmax max v(bl) from=$&tstart to=$&tdrop
  meas tran blmin min v(bl) from=$&tstart to=$&tdrop
  meas tran blbmax max v(blb) from=$&tstart to=$&tdrop
  meas tran blbmin min v(blb) from=$&tstart to=$&tdrop
  let kicknext = 1e3*max(max(blmax - bl0, bl0 - blmin), max(blbmax - blb0, blb0 - blbmin))
  * DELAY
  * the first decision resolves the output of the opposite sense
  if $sense gt 0
    meas tran delayfirst trig v(sae) val=$&vhalf rise=1 td=$&tfirst targ v(qb) val=$&vhalf rise=1 td=$&tfirst
    meas tran delaynext trig v(sae) val=$&vhalf rise=1 td=$&tstart targ v(q) val=$&vhalf rise=1 td=$&tstart
  else
    meas tran delayfirst trig v(sae) val=$&vhalf rise=1 td=$&tfirst targ v(q) val=$&vhalf rise=1 td=$&tfirst
    meas tran delaynext trig v(sae) val=$&vhalf rise=1 td=$&tstart targ v(qb) val=$&vhalf rise=1 td=$&tstart
  end
  * ENERGY
  meas tran qsupply integ i(VDD) from=$&tstart to=$&tcycle
  meas tran qenable integ i(Vsae) from=$&tstart to=$&tdrop
  let energy_fj = -1e15*vsupply*(qsupply + qenable)
  let delay_ps = 1e12*delayfirst
  echo "delay_ps = $&delay_ps"
  let delay_ps = 1e12*delaynext
  echo "delay_ps = $&delay_ps"
  echo "energy_fj = $&energy_fj"
  echo "kickback_mv = $&kickfirst"
  echo "kickback_mv = $&kicknext"
end
.endc
.end
