
* ISOLATION
* ISO reaches vdd/2 a setup time before SAE does, with the same 50 ps edges,
* and falls together with SAE.
.param isosetup=@SETUP@
Viso iso 0 PWL(0 0 {ten - isosetup - tedge/2} 0 {ten - isosetup + tedge/2} {vdd} {tfall} {vdd} {tfall + tedge} 0)
