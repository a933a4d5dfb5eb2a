* senseamp read sequence against the behavioural model: opposite data back to back, then a read after a long idle
.param vdd=1.2 split=0.05
* tlow is the datasheet's minimum SAE-low time after a read, at ss_cold
.param tedge=50p thigh=1.5n tlow=1.4n tidle=10n
.param ten='200p + 2*tedge'
.param tfall='ten + thigh'
.param tnext='tfall + tlow'
.param tnextfall='tnext + thigh'
.param tlast='tnextfall + tidle'
.param tlastfall='tlast + thigh'
.param tend='tlastfall + tlow'
.temp 27

* SUPPLY
VDD vdd 0 {vdd}
VSS vss 0 0

* BITLINES
* As in the decide bench, each bitline is precharged by a bench switch,
* released 100 ps before each enable edge and closed again once enable is
* low. One line stays at vdd and the other sits split below it. The first
* read has BL above BLB, the second the opposite and the third BL above BLB
* again, and the sources change while precharge is on.
Vpbl pbl 0 PWL(0 {vdd} {tfall + tedge} {vdd} {tfall + tedge + 10p} {vdd - split}
+ {tnextfall + tedge} {vdd - split} {tnextfall + tedge + 10p} {vdd})
Vpblb pblb 0 PWL(0 {vdd - split} {tfall + tedge} {vdd - split} {tfall + tedge + 10p} {vdd}
+ {tnextfall + tedge} {vdd} {tnextfall + tedge + 10p} {vdd - split})
Vpre pre 0 PWL(0 {vdd} {ten - 100p - tedge} {vdd} {ten - 100p} 0
+ {tfall + tedge/2} 0 {tfall + 3*tedge/2} {vdd}
+ {tnext - 100p - tedge} {vdd} {tnext - 100p} 0
+ {tnextfall + tedge/2} 0 {tnextfall + 3*tedge/2} {vdd}
+ {tlast - 100p - tedge} {vdd} {tlast - 100p} 0
+ {tlastfall + tedge/2} 0 {tlastfall + 3*tedge/2} {vdd})
Sbl bl pbl pre 0 precharge
Sblb blb pblb pre 0 precharge
.model precharge sw vt=0.5 vh=0.05 ron=50 roff=1e13
Cbl bl 0 20f
Cblb blb 0 20f

* ENABLE
* Edges are centred on ten, tfall, tnext, tnextfall, tlast and tlastfall,
* the times at which the Verilog bench switches SAE.
Vsae sae 0 PWL(0 0 {ten - tedge/2} 0 {ten + tedge/2} {vdd} {tfall - tedge/2} {vdd} {tfall + tedge/2} 0
+ {tnext - tedge/2} 0 {tnext + tedge/2} {vdd} {tnextfall - tedge/2} {vdd} {tnextfall + tedge/2} 0
+ {tlast - tedge/2} 0 {tlast + tedge/2} {vdd} {tlastfall - tedge/2} {vdd} {tlastfall + tedge/2} 0)

* DEVICE
Xdut bl blb sae q qb vdd vss senseamp
Cq q 0 5f
Cqb qb 0 5f

* TIMES
Vtend ptend 0 {tend}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
* a stop time on the 1 ps grid can end in 'timestep too small' at the
* stop time itself, so it sits half a step off the grid
let tstop = v(ptend) + 10.5p
set tstop = "$&tstop"
tran 1p $tstop
wrdata reads v(vdd) v(sae) v(bl) v(blb) v(q) v(qb)
.endc
.end
