* senseamp recovery bench: offset of a decision that follows a read or a write after an SAE-low time
* prior selects what comes before the decision: 0 nothing, 1 a read with BL
* above BLB, -1 a read with BLB above BL, 2 a write that holds BL at 0 for
* 1 ns, -2 the same on BLB. The SAE-low time tlow runs from SAE falling, or
* from the end of the write, to the decision's SAE edge, both at vdd/2.
.param vdd=1.2 split=0 prior=0
.param tedge=50p thigh=1.5n tlow=1n
.param ten='200p + 2*tedge'
.param tfall='ten + thigh'
.param tnext='tfall + tlow'
.param isread='(abs(prior) > 0.5)*(abs(prior) < 1.5)'
.param blfirst='vdd - 0.05*(prior < -0.5)*(prior > -1.5)'
.param blbfirst='vdd - 0.05*(prior > 0.5)*(prior < 1.5)'

* SUPPLY
VDD vdd 0 {vdd}
VSS vss 0 0

* BITLINES
* As in the decide bench, the bench switch precharges each bitline, opens
* 100 ps before each enable edge and closes once enable is low. The sources
* change from the prior read's data to the searched split while it is closed.
Vpbl pbl 0 PWL(0 {blfirst} {tfall + tedge} {blfirst} {tfall + tedge + 10p} {vdd - max(-split, 0)})
Vpblb pblb 0 PWL(0 {blbfirst} {tfall + tedge} {blbfirst} {tfall + tedge + 10p} {vdd - max(split, 0)})
Vpre pre 0 PWL(0 {vdd} {ten - 100p - tedge} {vdd} {ten - 100p} 0
+ {tfall + tedge/2} 0 {tfall + 3*tedge/2} {vdd}
+ {tnext - 100p - tedge} {vdd} {tnext - 100p} 0)
Sbl bl pbl pre 0 precharge
Sblb blb pblb pre 0 precharge
.model precharge sw vt=0.5 vh=0.05 ron=50 roff=1e13
Cbl bl 0 20f
Cblb blb 0 20f

* WRITE
* A write driver pulls one bitline to 0 for 1 ns, ending when a read's SAE
* would fall, while the precharge is open.
Vwbl wbl 0 PWL(0 0 {tfall - 1n - tedge/2} 0 {tfall - 1n + tedge/2} {vdd*(prior > 1.5)} {tfall - tedge/2} {vdd*(prior > 1.5)} {tfall + tedge/2} 0)
Vwblb wblb 0 PWL(0 0 {tfall - 1n - tedge/2} 0 {tfall - 1n + tedge/2} {vdd*(prior < -1.5)} {tfall - tedge/2} {vdd*(prior < -1.5)} {tfall + tedge/2} 0)
Swbl bl 0 wbl 0 writer
Swblb blb 0 wblb 0 writer
.model writer sw vt=0.5 vh=0.05 ron=50 roff=1e13

* ENABLE
Vsae sae 0 PWL(0 0 {ten - tedge/2} 0 {ten + tedge/2} {vdd*isread} {tfall - tedge/2} {vdd*isread} {tfall + tedge/2} 0
+ {tnext - tedge/2} 0 {tnext + tedge/2} {vdd})

* DEVICE
Xdut bl blb sae q qb vdd vss senseamp
Cq q 0 5f
Cqb qb 0 5f

* TIMES
Vtnext ptnext 0 {tnext}
Vtlow ptlow 0 {tlow}

.control
set num_threads=1
* SEARCH
* As the offset bench, bracketing from 20 mV and bisecting, but to 0.02 mV,
* because the shifts of interest are below 1 mV. Each decision is the sign of
* Q - QB 1.4 ns after the decision's enable edge. One search for each prior.
op
let tlook = v(ptnext) + 1.4n
* A stop time on the 2 ps grid ended some runs with 'timestep too small'
* at the stop time itself, so it sits half a step off the grid.
let tstop = tlook + 21p
set tlook = "$&tlook"
set tstop = "$&tstop"
set names = ( none read_bl read_blb write_bl write_blb )
set index = 0
foreach prior 0 1 -1 2 -2
  let index = $index + 1
  set index = "$&index"
  alterparam prior=$prior
  set bracket = 0.02
  set found = 0
  while $found = 0
    alterparam split=$bracket
    reset
    tran 2p $tstop
    meas tran qup find v(q) at=$tlook
    meas tran qbup find v(qb) at=$tlook
    let uphigh = qup gt qbup
    set uphigh = "$&uphigh"
    alterparam split=-$bracket
    reset
    tran 2p $tstop
    meas tran qdown find v(q) at=$tlook
    meas tran qbdown find v(qb) at=$tlook
    let flips = $uphigh - (qdown gt qbdown)
    let wider = 2*$bracket
    if flips gt 0.5
      set found = 1
    else
      if $bracket ge 0.3
        set found = -1
      else
        if wider gt 0.3
          let wider = 0.3
        end
        set bracket = "$&wider"
      end
    end
  end
  if $found = 1
    set low = -$bracket
    set high = $bracket
    set width = 1
    while $width = 1
      let middle = ($low + $high)/2
      set middle = "$&middle"
      alterparam split=$middle
      reset
      tran 2p $tstop
      meas tran qmid find v(q) at=$tlook
      meas tran qbmid find v(qb) at=$tlook
      if qmid gt qbmid
        set high = $middle
      else
        set low = $middle
      end
      let wide = ($high - $low) gt 0.02m
      set width = "$&wide"
    end
    let offset_mv = 1e3*($low + $high)/2
    echo "offset_$names[$index]_mv = $&offset_mv"
  else
    echo "offset search found no bracket up to 300 mV after prior $prior"
  end
end
.endc
.end
