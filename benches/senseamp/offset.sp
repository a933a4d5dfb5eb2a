* senseamp offset bench: input-referred offset by a bracketing and bisection search
* A positive offset means BL must sit above BLB by that much for Q to go high.
.param vdd=1.2 split=0
.param ten=200p tedge=50p

* SUPPLY
VDD vdd 0 {vdd}
VSS vss 0 0

* BITLINES
* One line stays at vdd and the other sits split below it, as in a read.
Vpbl pbl 0 {vdd - max(-split, 0)}
Vpblb pblb 0 {vdd - max(split, 0)}
Vpre pre 0 PWL(0 {vdd} {ten - 100p - tedge} {vdd} {ten - 100p} 0)
Sbl bl pbl pre 0 precharge
Sblb blb pblb pre 0 precharge
.model precharge sw vt=0.5 vh=0.05 ron=50 roff=1e13
Cbl bl 0 20f
Cblb blb 0 20f

* ENABLE
Vsae sae 0 PWL(0 0 {ten - tedge/2} 0 {ten + tedge/2} {vdd})

* DEVICE
Xdut bl blb sae q qb vdd vss senseamp
Cq q 0 5f
Cqb qb 0 5f

.control
set num_threads=1
* SEARCH
* Bracket from 20 mV, doubling up to 300 mV, then bisect to 0.1 mV. Each
* decision is a short transient from the enable edge, and the sign of Q - QB
* near its end is the decision. The sample's mismatch is kept across reset.
* Every tran starts a new plot, so the search state is kept in shell variables.
set tlook = 1.58n
set bracket = 0.02
set found = 0
while $found = 0
  alterparam split=$bracket
  reset
  tran 2p 1.6n
  meas tran qup find v(q) at=$tlook
  meas tran qbup find v(qb) at=$tlook
  let uphigh = qup gt qbup
  set uphigh = "$&uphigh"
  alterparam split=-$bracket
  reset
  tran 2p 1.6n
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
    tran 2p 1.6n
    meas tran qmid find v(q) at=$tlook
    meas tran qbmid find v(qb) at=$tlook
    if qmid gt qbmid
      set high = $middle
    else
      set low = $middle
    end
    let wide = ($high - $low) gt 0.1m
    set width = "$&wide"
  end
  let offset_mv = 1e3*($low + $high)/2
  echo "offset_mv = $&offset_mv"
else
  echo "offset search found no bracket up to 300 mV"
end
.endc
.end
