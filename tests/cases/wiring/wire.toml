kind = "analog"
kit = "ihp-sg13g2"

# Two wires of one layer and width, drawn by wire.tcl into the folder that
# signoff runs in
[library]
cells = ["wire20", "wire40"]
layout = "{cell}.gds"
schematic = "wire.spice"
