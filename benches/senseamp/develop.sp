* senseamp develop bench: delay and input split of reads whose bitline split is still developing
.param vdd=1.2 sense=1 current=5u
* tlow, the SAE-low time after a read, lies below the datasheet's minimum at
* ss_cold, so the second decision there carries some memory of the first
.param tedge=50p thigh=1.5n tlow=1.1n tdevelop=300p
.param ten='200p + tdevelop + 2*tedge'
.param tfall='ten + thigh'
.param tnext='tfall + tlow'
.param tend='tnext + thigh + tedge'

* SUPPLY
VDD vdd 0 {vdd}
VSS vss 0 0

* BITLINES
* Both bitlines are precharged by a bench switch, which opens before the
* cell current starts and closes again once enable is low. A constant current,
* like a cell's, discharges one bitline from tdevelop before each enable edge
* until enable falls. The first read takes the opposite data of the second.
Vpre pre 0 PWL(0 {vdd} {ten - tdevelop - tedge} {vdd} {ten - tdevelop} 0
+ {tfall + tedge/2} 0 {tfall + 3*tedge/2} {vdd}
+ {tnext - tdevelop - tedge} {vdd} {tnext - tdevelop} 0)
Vprecharge pvdd 0 {vdd}
Sbl bl pvdd pre 0 precharge
Sblb blb pvdd pre 0 precharge
.model precharge sw vt=0.5 vh=0.05 ron=50 roff=1e13
Cbl bl 0 20f
Cblb blb 0 20f
Ibl bl 0 PWL(0 0 {ten - tdevelop - tedge/2} 0 {ten - tdevelop + tedge/2} {current*(sense > 0)}
+ {tfall - tedge/2} {current*(sense > 0)} {tfall + tedge/2} 0
+ {tnext - tdevelop - tedge/2} 0 {tnext - tdevelop + tedge/2} {current*(sense < 0)}
+ {tnext + thigh - tedge/2} {current*(sense < 0)} {tnext + thigh + tedge/2} 0)
Iblb blb 0 PWL(0 0 {ten - tdevelop - tedge/2} 0 {ten - tdevelop + tedge/2} {current*(sense < 0)}
+ {tfall - tedge/2} {current*(sense < 0)} {tfall + tedge/2} 0
+ {tnext - tdevelop - tedge/2} 0 {tnext - tdevelop + tedge/2} {current*(sense > 0)}
+ {tnext + thigh - tedge/2} {current*(sense > 0)} {tnext + thigh + tedge/2} 0)

* ENABLE
Vsae sae 0 PWL(0 0 {ten - tedge/2} 0 {ten + tedge/2} {vdd} {tfall - tedge/2} {vdd} {tfall + tedge/2} 0
+ {tnext - tedge/2} 0 {tnext + tedge/2} {vdd} {tnext + thigh - tedge/2} {vdd} {tnext + thigh + tedge/2} 0)

* DEVICE
Xdut bl blb sae q qb vdd vss senseamp
Cq q 0 5f
Cqb qb 0 5f

* TIMES
* The control section reads the timing parameters from these nodes
Vten pten 0 {ten}
Vtnext ptnext 0 {tnext}
Vtlow ptlow 0 {tlow}
Vtdevelop ptdevelop 0 {tdevelop}
Vtend ptend 0 {tend}

.control
set num_threads=1
* CURRENT
* The split at the second enable edge is linear in the current, to within the
* isolation device's small-signal range, so two corrections from a start
* that assumes the bare 20 fF bring it to 50 mV. The search state is kept in
* shell variables, because every tran starts a new plot.
foreach sense 1 -1
  alterparam sense=$sense
  reset
  op
  * a stop time on the 1 ps grid can end in 'timestep too small' at the
  * stop time itself, so it sits half a step off the grid
  let tstop = v(ptend) + 10.5p
  set tstop = "$&tstop"
  let current = 20f*50m/v(ptdevelop)
  set current = "$&current"
  foreach pass 1 2 3
    alterparam current=$current
    reset
    tran 1p $tstop
    let tnext = v(ptnext)[0]
    meas tran blnext find v(bl) at=$&tnext
    meas tran blbnext find v(blb) at=$&tnext
    let split = $sense*(blnext - blbnext)
    let scaled = $current*50m/split
    if $pass lt 3
      set current = "$&scaled"
    end
  end
  let ten = v(pten)[0]
  let tstart = ten - v(ptdevelop)[0] - 100p
  let tsecond = tnext - v(ptdevelop)[0] - 100p
  meas tran vsupply find v(vdd) at=0
  let vhalf = vsupply/2
  meas tran blfirst find v(bl) at=$&ten
  meas tran blbfirst find v(blb) at=$&ten
  meas tran inpfirst find v(xdut.inp) at=$&ten
  meas tran innfirst find v(xdut.inn) at=$&ten
  meas tran inpnext find v(xdut.inp) at=$&tnext
  meas tran innnext find v(xdut.inn) at=$&tnext
  * the first read resolves the output of the opposite sense
  if $sense gt 0
    meas tran delayfirst trig v(sae) val=$&vhalf rise=1 td=$&tstart targ v(qb) val=$&vhalf rise=1 td=$&tstart
    meas tran delaynext trig v(sae) val=$&vhalf rise=1 td=$&tsecond targ v(q) val=$&vhalf rise=1 td=$&tsecond
  else
    meas tran delayfirst trig v(sae) val=$&vhalf rise=1 td=$&tstart targ v(q) val=$&vhalf rise=1 td=$&tstart
    meas tran delaynext trig v(sae) val=$&vhalf rise=1 td=$&tsecond targ v(qb) val=$&vhalf rise=1 td=$&tsecond
  end
  let delay_ps = 1e12*delayfirst
  echo "delay_ps = $&delay_ps"
  let delay_ps = 1e12*delaynext
  echo "delay_ps = $&delay_ps"
  * splits are signed towards the data of each read
  let bitline_split_mv = -1e3*$sense*(blfirst - blbfirst)
  echo "bitline_split_mv = $&bitline_split_mv"
  let bitline_split_mv = 1e3*$sense*(blnext - blbnext)
  echo "bitline_split_mv = $&bitline_split_mv"
  let input_split_mv = -1e3*$sense*(inpfirst - innfirst)
  echo "input_split_mv = $&input_split_mv"
  let input_split_mv = 1e3*$sense*(inpnext - innnext)
  echo "input_split_mv = $&input_split_mv"
  let current_ua = 1e6*$current
  echo "current_ua = $&current_ua"
end
.endc
.end
