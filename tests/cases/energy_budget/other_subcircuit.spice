* an instance of a subcircuit that is no MOS device of the kit
.subckt garbled a b VDD VSS
X1 a b VDD VSS inverter
.ends garbled
