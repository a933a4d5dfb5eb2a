* two wires, each with its one port and no device
.subckt wire20 A
.ends wire20

.subckt wire40 A
.ends wire40
