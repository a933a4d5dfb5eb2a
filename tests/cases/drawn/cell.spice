* a two-port cell for the tile's netlist writer
.subckt pair BL WL VDD VSS
XM1 BL WL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
.ends
