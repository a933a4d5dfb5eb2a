* CORNER
.lib cornerMOSlv.lib @PROCESS@
.temp @TEMP@
.options @OPTIONS@
.include @NETLIST@
