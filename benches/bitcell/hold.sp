* bitcell hold bench: current from the supply and both bitlines, all at vdd, word line low, one cell holding each value
.param vdd=1.2

* CELL HOLDING 0
VDDlow vddlow 0 {vdd}
Vbllow bllow 0 {vdd}
Vblblow blblow 0 {vdd}
Xlow bllow blblow wl vddlow 0 bitcell

* CELL HOLDING 1
VDDhigh vddhigh 0 {vdd}
Vblhigh blhigh 0 {vdd}
Vblbhigh blbhigh 0 {vdd}
Xhigh blhigh blbhigh wl vddhigh 0 bitcell

Vwl wl 0 0
.nodeset v(xlow.q)=0 v(xlow.qb)={vdd} v(xhigh.q)={vdd} v(xhigh.qb)=0

.control
set num_threads=1
op
* Every source held at vdd counts, since the access devices leak from the
* bitlines into the low storage node
let low = -1e12*(i(VDDlow) + i(Vbllow) + i(Vblblow))
let high = -1e12*(i(VDDhigh) + i(Vblhigh) + i(Vblbhigh))
* Both figures or none, so that a cell that lost its value fails the run
if v(xlow.qb) - v(xlow.q) > 0.5
  if v(xhigh.q) - v(xhigh.qb) > 0.5
    echo "current_pa = $&low"
    echo "current_pa = $&high"
  end
end
.endc
.end
