* run at $process, $vdd V, $temp C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_$process
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_$process
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option seed=1 reltol=1e-4
.temp $temp.0
.param vdd=$vdd
.include cells.spice
.param vdd=1.2
VDD vdd 0 {vdd}
VSS vss 0 0
Xdut bl blb sae q qb vdd vss senseamp
.control
op
.endc
.param vdd=$vdd
.end
